// Results of block decks kept by content, so that benches at one corner share them
#pragma once
#include <cstdint>
#include <filesystem>
#include <string>
#include <vector>

namespace jaspra {

struct DeckRun;

// 128-bit FNV-1a of text, as 32 hex digits
class ContentHash {
public:
    void add(const std::string& text);
    void add_file(const std::filesystem::path& file);  // its name's absence counts too
    std::string hex() const;

private:
    std::uint64_t low_ = 0xcbf29ce484222325ull;
    std::uint64_t high_ = 0x84222325cbf29ce4ull;
};

// Key of one run of deck: the deck with the run folder and the project root
// written as placeholders, the input files in the run folder, the corner's
// models (the sign-off header when it is set), every cell (the sign-off
// netlist and spice/*.sp, both without comment lines), benches/*, and the
// simulator's start-up file.
std::string deck_cache_key(const std::filesystem::path& deck, const DeckRun& run);

// Folder of the cached results under the project root
std::filesystem::path deck_cache_folder(const std::filesystem::path& root, const std::string& key);

// Copies a complete cached entry (the log and every output) into the run
// folder; false if there is none
bool restore_cached_run(const std::filesystem::path& entry, const std::string& log_name,
                        const std::vector<std::string>& outputs, const std::filesystem::path& folder);

// Stores the log and outputs of a checked run; the entry appears whole or not at all
void store_cached_run(const std::filesystem::path& entry, const std::string& log_name,
                      const std::vector<std::string>& outputs, const std::filesystem::path& folder);

// Holds an exclusive lock on a file while it lives, so that a second bench at
// the same corner waits for the first one's result instead of repeating it
class FileLock {
public:
    explicit FileLock(const std::filesystem::path& file);
    ~FileLock();
    FileLock(const FileLock&) = delete;
    FileLock& operator=(const FileLock&) = delete;

private:
    int descriptor_ = -1;
};

}  // namespace jaspra
