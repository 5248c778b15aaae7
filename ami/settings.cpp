#include "settings.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <stdexcept>
#include <vector>

namespace jaspra::ami {

namespace {

const std::string trim_names[8] = {"u0", "m0", "l0", "u180", "m180", "l180", "e90", "e270"};

struct Token {
    enum Kind { open, close, text, quoted } kind;
    std::string value;
};

std::vector<Token> tokens_of(const std::string& text) {
    std::vector<Token> tokens;
    std::size_t i = 0;
    while (i < text.size()) {
        char c = text[i];
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else if (c == '(') {
            tokens.push_back({Token::open, "("});
            ++i;
        } else if (c == ')') {
            tokens.push_back({Token::close, ")"});
            ++i;
        } else if (c == '"') {
            std::size_t end = text.find('"', i + 1);
            if (end == std::string::npos) throw std::runtime_error("AMI parameters: a string is not closed");
            tokens.push_back({Token::quoted, text.substr(i + 1, end - i - 1)});
            i = end + 1;
        } else {
            std::size_t end = i;
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) && text[end] != '(' &&
                   text[end] != ')' && text[end] != '"')
                ++end;
            tokens.push_back({Token::text, text.substr(i, end - i)});
            i = end;
        }
    }
    return tokens;
}

double number(const Token& token, const std::string& name) {
    if (token.kind != Token::text) throw std::runtime_error("AMI parameters: " + name + " takes numbers");
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(token.value, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != token.value.size() || !std::isfinite(value))
        throw std::runtime_error("AMI parameters: '" + token.value + "' of " + name + " is not a finite number");
    return value;
}

int integer(const Token& token, const std::string& name, int low, int high) {
    double value = number(token, name);
    if (value != std::floor(value) || value < low || value > high)
        throw std::runtime_error("AMI parameters: " + name + " must be a whole number from " + std::to_string(low) +
                                 " to " + std::to_string(high));
    return static_cast<int>(value);
}

void one_value(const std::vector<Token>& values, const std::string& name) {
    if (values.size() != 1) throw std::runtime_error("AMI parameters: " + name + " takes one value");
}

std::string string_value(const std::vector<Token>& values, const std::string& name) {
    one_value(values, name);
    if (values[0].kind != Token::quoted || values[0].value.empty())
        throw std::runtime_error("AMI parameters: " + name + " takes a quoted string");
    return values[0].value;
}

}  // namespace

Settings parse_settings(const std::string& text) {
    std::vector<Token> tokens = tokens_of(text);
    if (tokens.size() < 3 || tokens.front().kind != Token::open || tokens[1].kind != Token::text ||
        tokens.back().kind != Token::close)
        throw std::runtime_error("AMI parameters: not of the form (root (name value) ...)");

    // (name value ...) branches under the root, one level deep
    std::map<std::string, std::vector<Token>> given;
    std::size_t i = 2;
    while (i + 1 < tokens.size()) {
        if (tokens[i].kind != Token::open || tokens[i + 1].kind != Token::text)
            throw std::runtime_error("AMI parameters: expected (name value) after the root");
        std::string name = tokens[i + 1].value;
        std::vector<Token> values;
        i += 2;
        while (i < tokens.size() && tokens[i].kind != Token::close) {
            if (tokens[i].kind == Token::open)
                throw std::runtime_error("AMI parameters: " + name + " holds a branch; the library takes none");
            values.push_back(tokens[i++]);
        }
        if (i >= tokens.size()) throw std::runtime_error("AMI parameters: " + name + " is not closed");
        ++i;
        if (values.empty()) throw std::runtime_error("AMI parameters: " + name + " has no value");
        if (!given.emplace(name, values).second) throw std::runtime_error("AMI parameters: " + name + " given twice");
    }
    if (i != tokens.size() - 1) throw std::runtime_error("AMI parameters: text after the root is closed");

    Settings settings;
    std::optional<int> pi, dac;
    std::array<int, 8> trims{};
    std::optional<double> delay;
    std::optional<int> far, near, victim_run_in, aggressor_run_in;
    for (const auto& [name, values] : given) {
        if (name == "Corner") {
            settings.corner = string_value(values, name);
        } else if (name == "Corner_Data") {
            settings.corner_data = string_value(values, name);
        } else if (name == "PI_Code") {
            one_value(values, name);
            pi = integer(values[0], name, -1, 63);
        } else if (name == "DAC_Code") {
            one_value(values, name);
            dac = integer(values[0], name, -1, 31);
        } else if (name.rfind("Trim_", 0) == 0) {
            auto slicer = std::find(std::begin(trim_names), std::end(trim_names), name.substr(5));
            if (slicer == std::end(trim_names)) throw std::runtime_error("AMI parameters: unknown parameter " + name);
            one_value(values, name);
            trims[slicer - std::begin(trim_names)] = integer(values[0], name, -31, 31);
        } else if (name == "Aggressor_Delay") {
            one_value(values, name);
            delay = number(values[0], name);
            if (!(*delay >= 0 && *delay < 500e-12))
                throw std::runtime_error("AMI parameters: Aggressor_Delay must lie from 0 to below one UI (seconds)");
        } else if (name == "Far_Offset") {
            one_value(values, name);
            far = integer(values[0], name, 0, 510);
        } else if (name == "Near_Offset") {
            one_value(values, name);
            near = integer(values[0], name, 0, 2046);
        } else if (name == "Victim_Run_In") {
            one_value(values, name);
            victim_run_in = integer(values[0], name, 0, 1000000);
        } else if (name == "Aggressor_Run_In") {
            one_value(values, name);
            aggressor_run_in = integer(values[0], name, 0, 1000000);
        } else if (name == "Noise") {
            one_value(values, name);
            settings.noise = integer(values[0], name, 0, 1) == 1;
        } else if (name == "Seed") {
            one_value(values, name);
            settings.seed = static_cast<uint64_t>(integer(values[0], name, 1, 2147483647));
        } else if (name == "Report_Samples") {
            one_value(values, name);
            settings.report_samples = integer(values[0], name, 0, 1) == 1;
        } else {
            throw std::runtime_error("AMI parameters: unknown parameter " + name);
        }
    }

    if (settings.corner.empty()) throw std::runtime_error("AMI parameters: no Corner");
    if (settings.corner_data.empty()) throw std::runtime_error("AMI parameters: no Corner_Data");

    // -1 for both codes, or neither given, leaves the training to the logic
    bool pi_trained = !pi || *pi < 0, dac_trained = !dac || *dac < 0;
    if (pi_trained != dac_trained)
        throw std::runtime_error("AMI parameters: PI_Code and DAC_Code are given together, or both left to training");
    if (!pi_trained) {
        settings.codes = Codes{*pi, *dac, trims};
    } else if (std::any_of(trims.begin(), trims.end(), [](int trim) { return trim != 0; })) {
        throw std::runtime_error("AMI parameters: trims are given with PI_Code and DAC_Code, or left to training");
    }

    int alignment_given = delay.has_value() + far.has_value() + near.has_value() + victim_run_in.has_value() +
                          aggressor_run_in.has_value();
    if (alignment_given == 5) {
        if (*aggressor_run_in > *victim_run_in)
            throw std::runtime_error("AMI parameters: the aggressors' run-in is longer than the victim's");
        settings.alignment = Alignment{*delay, *far, *near, *victim_run_in, *aggressor_run_in};
    } else if (alignment_given != 0) {
        throw std::runtime_error(
            "AMI parameters: give Aggressor_Delay, Far_Offset, Near_Offset, Victim_Run_In and Aggressor_Run_In "
            "together, or none");
    }
    return settings;
}

}  // namespace jaspra::ami
