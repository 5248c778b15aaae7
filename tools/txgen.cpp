// Writes the victim and aggressor bench transmitters as one ngspice include
#include <cerrno>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>

#include "numbers.hpp"
#include "pam4.hpp"
#include "prbs.hpp"
#include "pwl.hpp"

namespace {

const char* usage =
    "usage: txgen --out FILE --symbols N [--lead-in-ns X] [--victim-seed S] [--far-seed S] [--near-seed S]\n";

unsigned long parse_unsigned(const std::string& option, const std::string& text) {
    errno = 0;
    char* end = nullptr;
    unsigned long value = std::strtoul(text.c_str(), &end, 0);
    if (text.empty() || text[0] == '-' || *end != '\0' || errno == ERANGE)
        throw std::runtime_error(option + " needs a non-negative integer, got '" + text + "'");
    return value;
}

std::map<std::string, std::string> parse_options(int argc, char** argv) {
    static const char* known[] = {"--out", "--symbols", "--lead-in-ns", "--victim-seed", "--far-seed", "--near-seed"};
    std::map<std::string, std::string> options;
    for (int i = 1; i < argc; i += 2) {
        std::string option = argv[i];
        bool is_known = false;
        for (const char* name : known) is_known = is_known || option == name;
        if (!is_known) throw std::runtime_error("unknown option '" + option + "'");
        if (i + 1 >= argc) throw std::runtime_error(option + " needs a value");
        if (!options.emplace(option, argv[i + 1]).second) throw std::runtime_error(option + " given twice");
    }
    if (!options.count("--out")) throw std::runtime_error("--out is required");
    if (!options.count("--symbols")) throw std::runtime_error("--symbols is required");
    return options;
}

uint32_t seed_option(const std::map<std::string, std::string>& options, const std::string& name, uint32_t fallback) {
    auto found = options.find(name);
    if (found == options.end()) return fallback;
    unsigned long seed = parse_unsigned(name, found->second);
    if (seed > UINT32_MAX) throw std::runtime_error(name + " is out of range");
    return static_cast<uint32_t>(seed);
}

std::vector<int> symbols(int order, uint32_t seed, std::size_t count) {
    return jaspra::gray_pam4(jaspra::prbs(order, seed, 2 * count));
}

}  // namespace

int main(int argc, char** argv) {
    try {
        auto options = parse_options(argc, argv);
        std::string out_path = options.at("--out");
        std::size_t count = parse_unsigned("--symbols", options.at("--symbols"));
        if (count == 0) throw std::runtime_error("--symbols must be at least 1");

        jaspra::Transmitter tx;
        if (options.count("--lead-in-ns"))
            tx.lead_in_s = jaspra::finite_number(options.at("--lead-in-ns"), "--lead-in-ns") * 1e-9;

        uint32_t victim_seed = seed_option(options, "--victim-seed", 0x7f);
        uint32_t far_seed = seed_option(options, "--far-seed", 0x1ff);
        uint32_t near_seed = seed_option(options, "--near-seed", 0x7ff);

        auto victim = symbols(7, victim_seed, count);
        auto far = symbols(9, far_seed, count);
        auto near = symbols(11, near_seed, count);

        // Include file, built in memory so that a bad option leaves no partial file
        std::ostringstream deck;
        deck << "* Bench transmitters, " << count << " symbols after " << tx.lead_in_s * 1e9 << " ns at common mode\n";
        deck << "* victim: Gray PAM4 of PRBS7, seed " << victim_seed << "\n";
        jaspra::write_transmitter(deck, "tx_v", "tx_vp", "tx_vn", tx, victim);
        deck << "* The aggressors also send Gray PAM4 of their PRBS bits.\n";
        deck << "* far-end aggressor: PRBS9, seed " << far_seed << "\n";
        jaspra::write_transmitter(deck, "tx_a", "tx_ap", "tx_an", tx, far);
        deck << "* near-end aggressor: PRBS11, seed " << near_seed << "\n";
        jaspra::write_transmitter(deck, "tx_b", "tx_bp", "tx_bn", tx, near);

        std::ofstream deck_file(out_path);
        deck_file << deck.str();
        deck_file.close();
        if (!deck_file) throw std::runtime_error("cannot write " + out_path);

        // Victim level and centre time, one symbol a line
        std::ofstream listing(out_path + ".symbols");
        if (!listing) throw std::runtime_error("cannot write " + out_path + ".symbols");
        for (std::size_t k = 0; k < victim.size(); ++k) {
            char line[64];
            std::snprintf(line, sizeof line, "%+d %.12g\n", victim[k], jaspra::symbol_centre_s(tx, k));
            listing << line;
        }
        listing.close();
        if (!listing) throw std::runtime_error("write failed on " + out_path + ".symbols");
    } catch (const std::exception& error) {
        std::cerr << "txgen: " << error.what() << "\n" << usage;
        return 1;
    }
    return 0;
}
