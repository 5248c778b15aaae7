#include "deck_cache.hpp"

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "decks.hpp"

namespace fs = std::filesystem;

namespace jaspra {

namespace {

constexpr std::uint64_t fnv_prime = 0x100000001b3ull;
const char* const complete_marker = "complete";

std::string file_text(const fs::path& file) {
    std::ifstream in(file, std::ios::binary);
    if (!in) throw std::runtime_error("deck cache: cannot read " + file.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    if (from.empty()) return text;
    for (std::size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
        text.replace(at, from.size(), to);
    return text;
}

std::vector<fs::path> sorted_files(const fs::path& folder, const std::string& extension = "") {
    std::vector<fs::path> files;
    if (!fs::is_directory(folder)) return files;
    for (const auto& entry : fs::directory_iterator(folder))
        if (entry.is_regular_file() && (extension.empty() || entry.path().extension() == extension))
            files.push_back(entry.path());
    std::sort(files.begin(), files.end());
    return files;
}

std::string output_name(const std::string& output) { return fs::path(output).filename().string(); }

// A netlist or model file without its comment lines: the sign-off writes the
// same cells for every bench under a first line that names the bench
std::string without_comments(const std::string& text) {
    std::istringstream lines(text);
    std::string kept;
    for (std::string line; std::getline(lines, line);)
        if (line.empty() || line[0] != '*') kept += line + "\n";
    return kept;
}

// label stands for the file's name, which the sign-off chooses per bench
void add_netlist(ContentHash& hash, const fs::path& file, const std::string& label) {
    if (fs::is_regular_file(file)) {
        hash.add("netlist " + label);
        hash.add(without_comments(file_text(file)));
    } else {
        hash.add("no netlist " + label);
    }
}

}  // namespace

void ContentHash::add(const std::string& text) {
    std::string sized = std::to_string(text.size()) + ":" + text;
    for (unsigned char byte : sized) {
        low_ = (low_ ^ byte) * fnv_prime;
        high_ = (high_ ^ static_cast<unsigned char>(byte ^ 0xa5)) * fnv_prime;
    }
}

void ContentHash::add_file(const fs::path& file) {
    if (fs::is_regular_file(file)) {
        add("file " + file.filename().string());
        add(file_text(file));
    } else {
        add("no file " + file.filename().string());
    }
}

std::string ContentHash::hex() const {
    char text[33];
    std::snprintf(text, sizeof text, "%016llx%016llx", static_cast<unsigned long long>(high_),
                  static_cast<unsigned long long>(low_));
    return text;
}

std::string deck_cache_key(const fs::path& deck, const DeckRun& run) {
    ContentHash hash;
    hash.add("jaspra deck cache 1");
    hash.add("corner " + run.corner);

    // the deck, wherever it runs
    std::string text = file_text(deck);
    text = replaced(text, fs::absolute(run.folder).lexically_normal().string(), "{folder}");
    text = replaced(text, run.folder.string(), "{folder}");
    text = replaced(text, fs::absolute(run.root).lexically_normal().string(), "{root}");
    text = replaced(text, run.root.string(), "{root}");
    hash.add(text);

    // inputs that the bench wrote beside it, but nothing that a run leaves behind
    std::string stem = deck.stem().string();
    std::set<std::string> left_out = {"cells.spice", "header.spice", ".spiceinit", stem + ".run.sp",
                                      stem + ".log",  "run.out",      deck.filename().string()};
    for (const auto& output : run.outputs) left_out.insert(output_name(output));
    for (const auto& file : sorted_files(run.folder))
        if (!left_out.count(file.filename().string()) && file.extension() != ".out") hash.add_file(file);

    // models and cells
    const char* header = std::getenv("SIGNOFF_HEADER");
    add_netlist(hash, header ? fs::path(header) : run.root / "benches/corners" / (run.corner + ".spice"), "models");
    const char* netlist = std::getenv("SIGNOFF_NETLIST");
    hash.add(netlist ? "sign-off netlist" : "tree netlist");
    if (netlist) add_netlist(hash, netlist, "cells");
    for (const auto& file : sorted_files(run.root / "spice", ".sp"))
        add_netlist(hash, file, file.filename().string());
    for (const auto& file : sorted_files(run.root / "benches")) hash.add_file(file);

    // simulator settings of a run under the sign-off
    const char* home = std::getenv("HOME");
    if (home) hash.add_file(fs::path(home) / ".spiceinit");
    return hash.hex();
}

fs::path deck_cache_folder(const fs::path& root, const std::string& key) {
    return root / "build/deck-cache" / key;
}

bool restore_cached_run(const fs::path& entry, const std::string& log_name, const std::vector<std::string>& outputs,
                        const fs::path& folder) {
    if (!fs::is_regular_file(entry / complete_marker) || !fs::is_regular_file(entry / log_name)) return false;
    for (const auto& output : outputs)
        if (!fs::is_regular_file(entry / output_name(output))) return false;

    fs::create_directories(folder);
    fs::copy_file(entry / log_name, folder / log_name, fs::copy_options::overwrite_existing);
    for (const auto& output : outputs)
        fs::copy_file(entry / output_name(output), folder / output, fs::copy_options::overwrite_existing);
    return true;
}

void store_cached_run(const fs::path& entry, const std::string& log_name, const std::vector<std::string>& outputs,
                      const fs::path& folder) {
    std::set<std::string> names = {log_name};
    for (const auto& output : outputs)
        if (!names.insert(output_name(output)).second)
            throw std::runtime_error("deck cache: two files of one run are called " + output_name(output));

    fs::path partial = entry;
    partial += ".partial" + std::to_string(getpid());
    fs::remove_all(partial);
    fs::create_directories(partial);
    fs::copy_file(folder / log_name, partial / log_name);
    for (const auto& output : outputs) fs::copy_file(folder / output, partial / output_name(output));
    std::ofstream(partial / complete_marker) << "\n";

    std::error_code error;
    fs::remove_all(entry, error);
    fs::rename(partial, entry, error);
    if (error) fs::remove_all(partial);
}

FileLock::FileLock(const fs::path& file) {
    fs::create_directories(file.parent_path());
    descriptor_ = ::open(file.c_str(), O_RDWR | O_CREAT, 0644);
    if (descriptor_ < 0) throw std::runtime_error("deck cache: cannot open lock " + file.string());
    if (::flock(descriptor_, LOCK_EX) != 0) {
        ::close(descriptor_);
        throw std::runtime_error("deck cache: cannot lock " + file.string());
    }
}

FileLock::~FileLock() {
    if (descriptor_ >= 0) {
        ::flock(descriptor_, LOCK_UN);
        ::close(descriptor_);
    }
}

}  // namespace jaspra
