#include <cmath>
#include <complex>
#include <cstdint>
#include <limits>
#include <string>
#include <vector>

#include "check.hpp"
#include "fft.hpp"

using namespace jaspra;
using Complex = std::complex<double>;

namespace {

std::string case_file(const std::string& name) { return "tests/cases/" + name; }

// Fixed-seed samples in [-1, 1)
std::vector<Complex> noise(std::size_t n, std::uint32_t seed) {
    std::vector<Complex> x(n);
    auto next = [&seed]() {
        seed = seed * 1664525u + 1013904223u;
        return (seed >> 8) / double(1u << 23) - 1.0;
    };
    for (auto& value : x) value = Complex(next(), next());
    return x;
}

std::vector<Complex> direct_dft(const std::vector<Complex>& x, bool inverse) {
    const std::size_t n = x.size();
    std::vector<Complex> result(n, 0.0);
    double sign = inverse ? 1.0 : -1.0;
    for (std::size_t k = 0; k < n; ++k) {
        for (std::size_t i = 0; i < n; ++i)
            result[k] += x[i] * std::polar(1.0, sign * 2.0 * M_PI * double(k * i % n) / double(n));
        if (inverse) result[k] /= double(n);
    }
    return result;
}

// Unit trapezoid (rise, flat top, fall) through a first-order low-pass of time constant tau
double trapezoid_through_rc(double t, double start, double edge, double top, double tau) {
    auto ramp = [tau](double u) { return u <= 0 ? 0.0 : u - tau * (1.0 - std::exp(-u / tau)); };
    return (ramp(t - start) - ramp(t - start - edge) - ramp(t - start - edge - top) +
            ramp(t - start - 2 * edge - top)) / edge;
}

double trapezoid(double t, double start, double edge, double top) {
    return trapezoid_through_rc(t, start, edge, top, 1e-30);
}

}  // namespace

// FFT

TEST(fft_four_point_known_answer) {
    auto spectrum = fft({1, 2, 3, 4}, false);
    CHECK(spectrum.size() == 4);
    const Complex expected[4] = {{10, 0}, {-2, 2}, {-2, 0}, {-2, -2}};
    for (int k = 0; k < 4; ++k) {
        CHECK_NEAR(spectrum[k].real(), expected[k].real(), 1e-12);
        CHECK_NEAR(spectrum[k].imag(), expected[k].imag(), 1e-12);
    }

    auto samples = fft(spectrum, true);
    for (int i = 0; i < 4; ++i) {
        CHECK_NEAR(samples[i].real(), i + 1.0, 1e-12);
        CHECK_NEAR(samples[i].imag(), 0.0, 1e-12);
    }
}

TEST(fft_tone_lands_in_its_own_bin) {
    // exp(+j 2 pi 3 n / 16) is bin 3 forward; the other sign would put it in bin 13
    std::vector<Complex> tone(16);
    for (int i = 0; i < 16; ++i) tone[i] = std::polar(1.0, 2.0 * M_PI * 3 * i / 16);
    auto spectrum = fft(tone, false);
    for (int k = 0; k < 16; ++k) CHECK_NEAR(std::abs(spectrum[k]), k == 3 ? 16.0 : 0.0, 1e-10);
    CHECK_NEAR(spectrum[3].real(), 16.0, 1e-10);
}

TEST(fft_inverse_divides_by_length) {
    std::vector<Complex> spectrum(8, 0.0);
    spectrum[0] = 8.0;
    spectrum[1] = Complex(0, 8.0);
    auto samples = fft(spectrum, true);
    for (int i = 0; i < 8; ++i) {
        Complex expected = 1.0 + std::polar(1.0, M_PI / 2 + 2.0 * M_PI * i / 8);
        CHECK_NEAR(samples[i].real(), expected.real(), 1e-12);
        CHECK_NEAR(samples[i].imag(), expected.imag(), 1e-12);
    }
}

TEST(fft_matches_direct_transform) {
    for (bool inverse : {false, true}) {
        auto x = noise(64, inverse ? 7 : 3);
        auto fast = fft(x, inverse);
        auto slow = direct_dft(x, inverse);
        for (std::size_t k = 0; k < x.size(); ++k) CHECK_NEAR(std::abs(fast[k] - slow[k]), 0.0, 1e-10);
    }
}

TEST(fft_round_trip_and_parseval) {
    auto x = noise(4096, 11);
    auto spectrum = fft(x, false);
    double energy_time = 0, energy_frequency = 0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        energy_time += std::norm(x[i]);
        energy_frequency += std::norm(spectrum[i]);
    }
    CHECK_NEAR(energy_frequency / 4096.0, energy_time, 1e-9 * energy_time);

    auto back = fft(spectrum, true);
    for (std::size_t i = 0; i < x.size(); ++i) CHECK_NEAR(std::abs(back[i] - x[i]), 0.0, 1e-12);
}

TEST(fft_single_point_is_identity) {
    auto spectrum = fft({Complex(5, -1)}, false);
    CHECK(spectrum.size() == 1);
    CHECK_NEAR(spectrum[0].real(), 5.0, 0.0);
    CHECK_NEAR(spectrum[0].imag(), -1.0, 0.0);
}

TEST(fft_rejects_bad_input) {
    CHECK_THROWS(fft({}, false));
    CHECK_THROWS(fft(std::vector<Complex>(3, 1.0), false));
    CHECK_THROWS(fft(std::vector<Complex>(6, 1.0), true));
    CHECK_THROWS(fft(std::vector<Complex>(12, 1.0), false));

    std::vector<Complex> garbled(8, 1.0);
    garbled[5] = Complex(std::numeric_limits<double>::quiet_NaN(), 0);
    CHECK_THROWS(fft(garbled, false));
    garbled[5] = Complex(0, std::numeric_limits<double>::infinity());
    CHECK_THROWS(fft(garbled, true));
}

// Filtering through a transfer function

TEST(apply_transfer_scales_by_a_flat_gain) {
    const std::size_t n = 1024;
    const double dt = 1e-12, df = 1.0 / (n * dt);
    std::vector<double> signal(n);
    for (std::size_t i = 0; i < n; ++i) signal[i] = std::exp(-std::pow((i - 300.0) / 20.0, 2));

    std::vector<Complex> half(n / 2 - 1, 0.5);
    auto response = apply_transfer(signal, dt, half, df);
    CHECK(response.size() == n);
    for (std::size_t i = 0; i < n; i += 7) CHECK_NEAR(response[i], 0.5 * signal[i], 1e-9);

    // A negative DC bin flips the whole response
    std::vector<Complex> inverted(n / 2 - 1, -0.5);
    response = apply_transfer(signal, dt, inverted, df);
    CHECK_NEAR(response[300], -0.5, 1e-9);
}

TEST(apply_transfer_delays_rather_than_advances) {
    const std::size_t n = 2048;
    const double dt = 2e-12, df = 1.0 / (n * dt), delay = 50 * dt;
    std::vector<double> signal(n);
    for (std::size_t i = 0; i < n; ++i) signal[i] = std::exp(-std::pow((i - 500.0) / 25.0, 2));

    std::vector<Complex> transfer(n / 2 - 1);
    for (std::size_t k = 0; k < transfer.size(); ++k)
        transfer[k] = 0.8 * std::polar(1.0, -2.0 * M_PI * (k + 1) * df * delay);
    auto response = apply_transfer(signal, dt, transfer, df);

    std::size_t peak = 0;
    for (std::size_t i = 0; i < n; ++i)
        if (response[i] > response[peak]) peak = i;
    CHECK(peak == 550);
    CHECK_NEAR(response[550], 0.8, 1e-6);
    CHECK_NEAR(response[450], 0.8 * signal[400], 1e-6);
}

TEST(apply_transfer_matches_rc_low_pass) {
    // 100 ps edges, 400 ps top, tau = 60 ps, sampled every 1 ps over 8192 samples
    const std::size_t n = 8192;
    const double dt = 1e-12, df = 1.0 / (n * dt), tau = 60e-12;
    const double start = 1e-9, edge = 100e-12, top = 400e-12;
    std::vector<double> signal(n);
    for (std::size_t i = 0; i < n; ++i) signal[i] = 1.6 * trapezoid(i * dt, start, edge, top);

    // Swept to 200 GHz, where the product has fallen by far more than the tolerance
    std::vector<Complex> transfer(static_cast<std::size_t>(200e9 / df));
    for (std::size_t k = 0; k < transfer.size(); ++k)
        transfer[k] = 1.0 / Complex(1.0, 2.0 * M_PI * (k + 1) * df * tau);
    auto response = apply_transfer(signal, dt, transfer, df);

    double worst = 0;
    for (std::size_t i = 0; i < 4000; ++i)
        worst = std::max(worst, std::fabs(response[i] - 1.6 * trapezoid_through_rc(i * dt, start, edge, top, tau)));
    CHECK(worst < 2e-3);

    // The filtered pulse peaks at the end of the flat top, below the input
    CHECK_NEAR(response[1500], 1.6 * (1.0 - (tau / edge) * (1.0 - std::exp(-edge / tau)) * std::exp(-top / tau)), 2e-3);
}

TEST(apply_transfer_pads_with_the_last_sample) {
    const std::size_t n = 256;
    const double dt = 1e-12, df = 1.0 / (n * dt);
    std::vector<double> signal(100, 0.25);
    std::vector<Complex> unity(n / 2 - 1, 1.0);
    auto response = apply_transfer(signal, dt, unity, df);
    CHECK_NEAR(response[200], 0.25, 1e-12);
}

TEST(apply_transfer_rejects_bad_input) {
    const std::vector<double> signal(64, 1.0);
    const std::vector<Complex> transfer(10, 1.0);
    const double dt = 1e-12, df = 1.0 / (64 * dt);
    CHECK_THROWS(apply_transfer({}, dt, transfer, df));
    CHECK_THROWS(apply_transfer(signal, dt, {}, df));
    CHECK_THROWS(apply_transfer(signal, 0.0, transfer, df));
    CHECK_THROWS(apply_transfer(signal, -dt, transfer, df));
    CHECK_THROWS(apply_transfer(signal, dt, transfer, std::numeric_limits<double>::quiet_NaN()));
    CHECK_THROWS(apply_transfer(signal, dt, transfer, df * 64.0 / 48.0));
    CHECK_THROWS(apply_transfer(signal, dt, std::vector<Complex>(32, 1.0), df));

    std::vector<double> garbled = signal;
    garbled[3] = std::numeric_limits<double>::infinity();
    CHECK_THROWS(apply_transfer(garbled, dt, transfer, df));
}

// Reading a transfer function

TEST(read_transfer_known_file) {
    Transfer transfer = read_transfer(case_file("channel_transfer_good.dat"));
    CHECK_NEAR(transfer.step, 1e6, 1e-6);
    CHECK(transfer.values.size() == 4);
    const Complex expected[4] = {{0.5, 0}, {0, -0.25}, {-0.125, 0}, {0, 0.0625}};
    for (int k = 0; k < 4; ++k) {
        CHECK_NEAR(transfer.values[k].real(), expected[k].real(), 1e-15);
        CHECK_NEAR(transfer.values[k].imag(), expected[k].imag(), 1e-15);
    }
}

TEST(read_transfer_rejects_bad_files) {
    CHECK_THROWS(read_transfer(case_file("channel_transfer_missing.dat")));
    for (const char* name : {"channel_transfer_empty.dat", "channel_transfer_header_only.dat",
                             "channel_transfer_garbled.dat", "channel_transfer_nan.dat",
                             "channel_transfer_short_row.dat", "channel_transfer_off_grid.dat",
                             "channel_transfer_from_dc.dat", "channel_transfer_two_vectors.dat",
                             "channel_transfer_no_frequency.dat"}) {
        bool thrown = false;
        try {
            read_transfer(case_file(name));
        } catch (const std::runtime_error&) {
            thrown = true;
        }
        if (!thrown) check::fail(__FILE__, __LINE__, std::string("no exception for ") + name);
    }
}
