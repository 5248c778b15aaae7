// Known answers for the content-keyed cache of block decks
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "check.hpp"
#include "deck_cache.hpp"
#include "decks.hpp"

using namespace jaspra;
namespace fs = std::filesystem;

namespace {

// Project root whose run.sh counts its runs in runs.txt, copies the deck's
// second line into the log and writes eye.txt
struct CountingRoot {
    fs::path path;
    CountingRoot() {
        std::string pattern = (fs::temp_directory_path() / "jaspra_cache_XXXXXX").string();
        if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot make a scratch folder");
        path = pattern;
        fs::create_directories(path / "benches/corners");
        fs::create_directories(path / "spice");
        std::ofstream(path / "benches/corners/typical.spice") << "* typical\n";
        std::ofstream(path / "benches/corners/slow.spice") << "* slow\n";
        std::ofstream(path / "spice/block.sp") << ".subckt block a b\n.ends\n";
        std::ofstream script(path / "benches/run.sh");
        script << "#!/bin/sh\n"
               << "deck=$1 rundir=$3\n"
               << "mkdir -p \"$rundir\"\n"
               << "echo run >> \"" << (path / "runs.txt").string() << "\"\n"
               << "stem=$(basename \"$deck\" .sp)\n"
               << "sed -n 2p \"$deck\" > \"$rundir/$stem.log\"\n"
               << "echo data > \"$rundir/eye.txt\"\n"
               << "exit $(sed -n 3p \"$deck\")\n";
        script.close();
        fs::permissions(path / "benches/run.sh", fs::perms::owner_all);
    }
    ~CountingRoot() { fs::remove_all(path); }

    fs::path deck(const fs::path& folder, const std::string& log, int exit_code = 0) {
        fs::create_directories(folder);
        fs::path file = folder / "case.sp";
        std::ofstream(file) << "case in " << folder.string() << "\n" << log << "\n" << exit_code << "\n";
        return file;
    }

    int runs() const {
        std::ifstream in(path / "runs.txt");
        int count = 0;
        for (std::string line; std::getline(in, line);) ++count;
        return count;
    }
};

std::string key_of(const fs::path& deck, const DeckRun& run) { return deck_cache_key(deck, run); }

}  // namespace

TEST(deck_cache_hash_known_answers) {
    // FNV-1a 64 over "1:a" from the standard offset basis; the high half runs
    // the same over the bytes xor 0xa5 from the swapped basis
    ContentHash hash;
    hash.add("a");
    CHECK(hash.hex() == "c8c0f2f6dcc3dc9b45540418180aba49");

    ContentHash split_one, split_two;
    split_one.add("ab");
    split_one.add("c");
    split_two.add("a");
    split_two.add("bc");
    CHECK(split_one.hex() != split_two.hex());
}

TEST(deck_cache_key_follows_content_not_place) {
    CountingRoot root;
    fs::path first = root.path / "lane/pi", second = root.path / "model/pi";
    DeckRun run_first{root.path, "typical", first, {"eye.txt"}, 0};
    DeckRun run_second{root.path, "typical", second, {"eye.txt"}, 0};
    std::string key = key_of(root.deck(first, "x = 1"), run_first);
    CHECK(key == key_of(root.deck(second, "x = 1"), run_second));

    // outputs and logs of an earlier run do not count, inputs do
    std::ofstream(second / "eye.txt") << "old\n";
    std::ofstream(second / "case.log") << "old\n";
    CHECK(key == key_of(second / "case.sp", run_second));
    std::ofstream(second / "tx.spice") << "vtx a 0 1\n";
    CHECK(key != key_of(second / "case.sp", run_second));
    fs::remove(second / "tx.spice");

    // the deck, the corner, the models and the cells do
    CHECK(key != key_of(root.deck(second, "x = 2"), run_second));
    root.deck(second, "x = 1");
    DeckRun slow = run_second;
    slow.corner = "slow";
    CHECK(key != key_of(second / "case.sp", slow));
    std::ofstream(root.path / "spice/block.sp") << ".subckt block a b c\n.ends\n";
    std::string changed = key_of(second / "case.sp", run_second);
    CHECK(key != changed);

    // a comment line in a netlist does not
    std::ofstream(root.path / "spice/block.sp") << "* written for bench model\n.subckt block a b c\n.ends\n";
    CHECK(changed == key_of(second / "case.sp", run_second));
}

TEST(deck_cache_key_reads_the_sign_off_netlist_without_comments) {
    CountingRoot root;
    fs::path folder = root.path / "run";
    DeckRun run{root.path, "typical", folder, {"eye.txt"}, 0};
    root.deck(folder, "x = 1");
    std::ofstream(root.path / "lane.spice") << "* The cells of bench lane\n.subckt slicer a\n.ends\n";
    std::ofstream(root.path / "model.spice") << "* The cells of bench model\n.subckt slicer a\n.ends\n";
    std::ofstream(root.path / "other.spice") << "* The cells of bench model\n.subckt slicer b\n.ends\n";

    setenv("SIGNOFF_NETLIST", (root.path / "lane.spice").c_str(), 1);
    std::string lane = key_of(folder / "case.sp", run);
    setenv("SIGNOFF_NETLIST", (root.path / "model.spice").c_str(), 1);
    std::string model = key_of(folder / "case.sp", run);
    setenv("SIGNOFF_NETLIST", (root.path / "other.spice").c_str(), 1);
    std::string other = key_of(folder / "case.sp", run);
    unsetenv("SIGNOFF_NETLIST");
    std::string tree = key_of(folder / "case.sp", run);

    CHECK(lane == model);
    CHECK(other != model);
    CHECK(tree != model);
}

TEST(deck_cache_second_bench_reads_the_first_run) {
    CountingRoot root;
    fs::path first = root.path / "lane/pi", second = root.path / "model/pi";
    DeckRun run_first{root.path, "typical", first, {"eye.txt"}, 0};
    DeckRun run_second{root.path, "typical", second, {"eye.txt"}, 0};

    auto figures = run_deck(root.deck(first, "x = 3"), run_first);
    CHECK(figures.at("x") == 3);
    CHECK(root.runs() == 1);

    figures = run_deck(root.deck(second, "x = 3"), run_second);
    CHECK(figures.at("x") == 3);
    CHECK(root.runs() == 1);
    CHECK(fs::is_regular_file(second / "eye.txt"));
    CHECK(fs::is_regular_file(second / "case.log"));

    // another corner runs again
    DeckRun slow = run_second;
    slow.corner = "slow";
    run_deck(second / "case.sp", slow);
    CHECK(root.runs() == 2);
}

TEST(deck_cache_keeps_no_failed_or_broken_run) {
    CountingRoot root;
    fs::path folder = root.path / "run";
    DeckRun run{root.path, "typical", folder, {"eye.txt"}, 0};

    CHECK_THROWS(run_deck(root.deck(folder, "x = 1", 1), run));
    CHECK_THROWS(run_deck(root.deck(folder, "x = 1", 1), run));
    CHECK(root.runs() == 2);
    CHECK_THROWS(run_deck(root.deck(folder, "error: bad node"), run));
    CHECK_THROWS(run_deck(root.deck(folder, "error: bad node"), run));
    CHECK(root.runs() == 4);

    // an entry that lost an output is run again
    run_deck(root.deck(folder, "x = 1"), run);
    CHECK(root.runs() == 5);
    fs::path entry = deck_cache_folder(root.path, key_of(folder / "case.sp", run));
    fs::remove(entry / "eye.txt");
    run_deck(folder / "case.sp", run);
    CHECK(root.runs() == 6);
}
