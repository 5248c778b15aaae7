// Radix-2 FFT and linear filtering of sampled signals through a transfer function
#pragma once
#include <complex>
#include <string>
#include <vector>

namespace jaspra {

// Forward: X[k] = sum x[n] exp(-2 pi j k n / N). Inverse: x[n] = (1/N) sum
// X[k] exp(+2 pi j k n / N), so the inverse undoes the forward exactly.
// Throws std::runtime_error when N is zero or not a power of two, or when a
// sample is not finite.
std::vector<std::complex<double>> fft(std::vector<std::complex<double>> x, bool inverse);

// Response of a linear system to signal[n] sampled every dt. transfer[k]
// holds H at (k + 1) * df, and H is taken as zero above the last bin. At DC
// it is the magnitude of transfer[0] with the sign of its real part, which
// suits a channel whose coupling corner lies far below df. The signal is padded with its last value (or
// truncated) to N = 1 / (df dt) samples, which must be a power of two, and the
// result covers one period of N samples: whatever is still ringing at the
// end of the window wraps round to the start.
std::vector<double> apply_transfer(const std::vector<double>& signal, double dt,
                                   const std::vector<std::complex<double>>& transfer, double df);

// A transfer function on the grid that apply_transfer needs: values[k] at
// (k + 1) * step
struct Transfer {
    double step;
    std::vector<std::complex<double>> values;
};

// Reads wrdata of one complex vector from an AC sweep written with
// wr_singlescale and wr_vecnames (header 'frequency NAME NAME', then
// frequency, real and imaginary parts). The sweep must start at its own step
// and stay on that linear grid. Throws std::runtime_error otherwise, or on a
// missing file, a short row or a field that is not a finite number.
Transfer read_transfer(const std::string& path);

}  // namespace jaspra
