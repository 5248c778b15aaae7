// Transistor lane against the model
#pragma once
#include <vector>

namespace jaspra {

// Time of the largest point of a pulse table sampled every step from start.
// A tie goes to the earlier point, as in the model's symbol assignment.
double pulse_peak_time(const std::vector<double>& volts, double start, double step);

// |model - transistor| / |transistor| x 100 on the worst eyes. Throws when
// the transistor eye is not positive, because the ratio then says nothing
// about the model, and when either eye is not finite.
double eye_model_error_pct(double model_eye, double transistor_eye);

// Mean of each edge less the nearest instant expected + k period, so a
// clock that runs late gives a positive offset. Throws without edges.
double edge_offset(const std::vector<double>& edges, double expected, double period);

}  // namespace jaspra
