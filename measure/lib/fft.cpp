#include "fft.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "numbers.hpp"

namespace jaspra {

namespace {

bool power_of_two(std::size_t n) { return n != 0 && (n & (n - 1)) == 0; }

}  // namespace

std::vector<std::complex<double>> fft(std::vector<std::complex<double>> x, bool inverse) {
    const std::size_t n = x.size();
    if (!power_of_two(n)) throw std::runtime_error("fft: size " + std::to_string(n) + " is not a power of two");
    for (const auto& sample : x)
        if (!std::isfinite(sample.real()) || !std::isfinite(sample.imag()))
            throw std::runtime_error("fft: input sample is not finite");

    // bit-reversed order
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(x[i], x[j]);
    }

    // butterflies
    const double sign = inverse ? 1.0 : -1.0;
    for (std::size_t length = 2; length <= n; length <<= 1) {
        const double angle = sign * 2.0 * M_PI / static_cast<double>(length);
        for (std::size_t start = 0; start < n; start += length) {
            for (std::size_t k = 0; k < length / 2; ++k) {
                // Twiddles come from the angle directly, not by repeated
                // multiplication, to keep the error flat for long transforms
                std::complex<double> twiddle = std::polar(1.0, angle * static_cast<double>(k));
                std::complex<double> even = x[start + k];
                std::complex<double> odd = x[start + k + length / 2] * twiddle;
                x[start + k] = even + odd;
                x[start + k + length / 2] = even - odd;
            }
        }
    }

    if (inverse)
        for (auto& value : x) value /= static_cast<double>(n);
    return x;
}

std::vector<double> apply_transfer(const std::vector<double>& signal, double dt,
                                   const std::vector<std::complex<double>>& transfer, double df) {
    if (signal.empty()) throw std::runtime_error("apply_transfer: empty signal");
    if (transfer.empty()) throw std::runtime_error("apply_transfer: empty transfer function");
    if (!(dt > 0) || !(df > 0) || !std::isfinite(dt) || !std::isfinite(df))
        throw std::runtime_error("apply_transfer: steps must be positive and finite");

    double samples = 1.0 / (df * dt);
    std::size_t n = static_cast<std::size_t>(std::llround(samples));
    if (std::fabs(samples - static_cast<double>(n)) > 1e-6 * samples || !power_of_two(n))
        throw std::runtime_error("apply_transfer: 1/(df dt) = " + std::to_string(samples) +
                                 " is not a power of two");
    if (transfer.size() >= n / 2)
        throw std::runtime_error("apply_transfer: transfer function reaches the Nyquist bin");

    std::vector<std::complex<double>> x(n, signal.back());
    for (std::size_t i = 0; i < n && i < signal.size(); ++i) x[i] = signal[i];
    auto spectrum = fft(x, false);

    // Hermitian product, so the inverse is real
    std::vector<std::complex<double>> product(n, 0.0);
    product[0] = spectrum[0] * std::copysign(std::abs(transfer[0]), transfer[0].real());
    for (std::size_t k = 1; k <= transfer.size(); ++k) {
        product[k] = spectrum[k] * transfer[k - 1];
        product[n - k] = std::conj(product[k]);
    }

    auto response = fft(product, true);
    std::vector<double> result(n);
    for (std::size_t i = 0; i < n; ++i) result[i] = response[i].real();
    return result;
}

Transfer read_transfer(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open");

    std::vector<double> frequency;
    Transfer transfer{0.0, {}};
    bool header = false;
    int line_number = 0;
    for (std::string line; std::getline(file, line);) {
        ++line_number;
        std::istringstream fields(line);
        std::vector<std::string> tokens;
        for (std::string token; fields >> token;) tokens.push_back(token);
        if (tokens.empty()) continue;
        std::string where = path + ":" + std::to_string(line_number);

        if (!header) {
            if (tokens.size() != 3 || tokens[0] != "frequency" || tokens[1] != tokens[2])
                throw std::runtime_error(where + ": header must be 'frequency' and one complex vector");
            header = true;
            continue;
        }
        if (tokens.size() != 3) throw std::runtime_error(where + ": expected 3 fields");
        frequency.push_back(finite_number(tokens[0], where));
        transfer.values.emplace_back(finite_number(tokens[1], where), finite_number(tokens[2], where));
    }
    if (!header) throw std::runtime_error(path + ": empty file");
    if (frequency.size() < 2) throw std::runtime_error(path + ": fewer than two frequencies");

    transfer.step = frequency[0];
    if (!(transfer.step > 0)) throw std::runtime_error(path + ": sweep must start at its own step above 0 Hz");
    for (std::size_t k = 0; k < frequency.size(); ++k) {
        double expected = static_cast<double>(k + 1) * transfer.step;
        if (std::fabs(frequency[k] - expected) > 1e-6 * expected)
            throw std::runtime_error(path + ": " + std::to_string(frequency[k]) +
                                     " Hz is off the linear grid of the first point");
    }
    return transfer;
}

}  // namespace jaspra
