// AMI_Init, AMI_GetWave and AMI_Close of the Jaspra receiver
#include <exception>
#include <memory>
#include <stdexcept>
#include <string>

#include "corner_data.hpp"
#include "settings.hpp"
#include "view.hpp"

namespace {

struct Instance {
    std::unique_ptr<jaspra::ami::View> view;
    std::string message;
    std::string parameters_out;
};

// Init's message when there is no instance to hold it
std::string refusal;

}  // namespace

extern "C" {

__attribute__((visibility("default"))) long AMI_Init(double* impulse_matrix, long row_size, long aggressors,
                                                     double sample_interval, double bit_time,
                                                     char* parameters_in, char** parameters_out,
                                                     void** memory_handle, char** message) {
    if (memory_handle) *memory_handle = nullptr;
    try {
        if (!parameters_in || !memory_handle) throw std::runtime_error("no parameters or no memory handle");
        jaspra::ami::Settings settings = jaspra::ami::parse_settings(parameters_in);
        jaspra::model::Parameters corner = jaspra::ami::read_corner_data_file(settings.corner_data);
        auto instance = std::make_unique<Instance>();
        instance->view = std::make_unique<jaspra::ami::View>(settings, corner, impulse_matrix, row_size,
                                                             static_cast<int>(aggressors), sample_interval, bit_time);
        instance->view->equalize(impulse_matrix);
        instance->parameters_out = instance->view->report();
        instance->message = "jaspra_ami: ready at corner " + corner.corner;
        if (parameters_out) *parameters_out = const_cast<char*>(instance->parameters_out.c_str());
        if (message) *message = const_cast<char*>(instance->message.c_str());
        *memory_handle = instance.release();
        return 1;
    } catch (const std::exception& error) {
        refusal = std::string("jaspra_ami: refused: ") + error.what();
        if (message) *message = const_cast<char*>(refusal.c_str());
        if (parameters_out) *parameters_out = const_cast<char*>("");
        return 0;
    }
}

__attribute__((visibility("default"))) long AMI_GetWave(double* wave, long wave_size, double* clock_times,
                                                        char** parameters_out, void* memory) {
    auto* instance = static_cast<Instance*>(memory);
    if (!instance) return 0;
    try {
        instance->view->get_wave(wave, wave_size, clock_times);
        instance->parameters_out = instance->view->report();
    } catch (const std::exception& error) {
        instance->parameters_out = std::string("(jaspra (Error \"") + error.what() + "\"))";
        if (parameters_out) *parameters_out = const_cast<char*>(instance->parameters_out.c_str());
        return 0;
    }
    if (parameters_out) *parameters_out = const_cast<char*>(instance->parameters_out.c_str());
    return 1;
}

__attribute__((visibility("default"))) long AMI_Close(void* memory) {
    delete static_cast<Instance*>(memory);
    return 1;
}

}  // extern "C"
