#include <atomic>
#include <chrono>
#include <filesystem>
#include <string>
#include <thread>

#include "check.hpp"
#include "common/deck_cache.hpp"
#include "common/ngspice.hpp"

using namespace orgalow;
namespace fs = std::filesystem;

namespace {

const std::string work = WORK_FOLDER;

// A deck folder as the characterisation writes it: setup.spice includes a netlist by its
// absolute path, and the netlist includes a second file by a relative one.
std::string folder(const std::string& test, const std::string& name, const std::string& cells) {
    std::string dir = work + "/" + test + "/" + name;
    fs::remove_all(dir);
    fs::create_directories(dir + "/lib");
    write_text(dir + "/lib/inner.spice", "* inner\nR1 a 0 1k\n");
    write_text(dir + "/lib/cells.spice", cells + ".include \"inner.spice\"\n");
    write_text(dir + "/setup.spice", "* written for test\n.include \"" + dir + "/lib/cells.spice\"\n.param x=1\n");
    return dir;
}

const std::string deck = "test deck\n.include \"setup.spice\"\n.op\n.end\n";

CASE(same_contents_other_paths) {
    std::string a = folder(__func__, "a", "* cells\n"), b = folder(__func__, "b", "* cells\n");
    check::truth(deck_key(a, deck) == deck_key(b, deck), "the same files at other paths give the same key");
}

CASE(nested_change_changes_key) {
    std::string a = folder(__func__, "a", "* cells\n"), b = folder(__func__, "b", "* cells\n");
    write_text(b + "/lib/inner.spice", "* inner\nR1 a 0 2k\n");
    check::truth(deck_key(a, deck) != deck_key(b, deck), "a change two includes down changes the key");
    std::string c = folder(__func__, "c", "* cells\n");
    check::truth(deck_key(a, deck) != deck_key(c, deck + ".param y=2\n"), "a change in the deck changes the key");
}

CASE(comment_lines_do_not_count) {
    std::string a = folder(__func__, "a", "* The cells of bench model\n"), b = folder(__func__, "b", "* The cells of bench lane\n\n");
    check::truth(deck_key(a, deck) == deck_key(b, deck), "comments and blank lines leave the key as it is");
    write_text(b + "/lib/cells.spice", "* The cells of bench lane\nR2 b 0 1k\n.include \"inner.spice\"\n");
    check::truth(deck_key(a, deck) != deck_key(b, deck), "a device line changes the key");
}

CASE(missing_include_fails) {
    std::string a = folder(__func__, "a", "* cells\n");
    fs::remove(a + "/lib/inner.spice");
    check::throws([&] { deck_key(a, deck); }, "an include that can't be read is an error");
}

CASE(kept_files_are_copied) {
    std::string cache = work + "/kept_files_are_copied/cache";
    fs::remove_all(cache);
    std::string a = folder(__func__, "a", "* cells\n"), b = folder(__func__, "b", "* cells\n");
    int runs = 0;
    auto simulate = [&](const std::string& dir) {
        return [&runs, dir] {
            ++runs;
            write_text(dir + "/out.txt", "1 2 3\n");
            return true;
        };
    };
    CachedRun first = run_cached(cache, a, deck, simulate(a));
    CachedRun second = run_cached(cache, b, deck, simulate(b));
    check::truth(first.ok && !first.kept, "the first run simulates");
    check::truth(second.ok && second.kept, "the second run takes the kept files");
    check::near(runs, 1, 0, "simulations");
    check::truth(read_text(b + "/out.txt") == "1 2 3\n", "the output is copied");
    check::truth(read_text(b + "/setup.spice").find(b + "/lib/cells.spice") != std::string::npos,
                 "the folder's own setup stays");
}

CASE(failed_run_is_not_kept) {
    std::string cache = work + "/failed_run_is_not_kept/cache";
    fs::remove_all(cache);
    std::string a = folder(__func__, "a", "* cells\n");
    int runs = 0;
    auto fail = [&] {
        ++runs;
        return false;
    };
    check::truth(!run_cached(cache, a, deck, fail).ok, "the failed run fails");
    CachedRun again = run_cached(cache, a, deck, fail);
    check::truth(!again.ok && !again.kept, "a failed run is not kept");
    check::near(runs, 2, 0, "simulations");
}

CASE(second_process_waits) {
    std::string cache = work + "/second_process_waits/cache";
    fs::remove_all(cache);
    std::string a = folder(__func__, "a", "* cells\n"), b = folder(__func__, "b", "* cells\n");
    std::atomic<int> runs{0};
    auto slow = [&](const std::string& dir) {
        return [&runs, dir] {
            ++runs;
            std::this_thread::sleep_for(std::chrono::milliseconds(300));
            write_text(dir + "/out.txt", "done\n");
            return true;
        };
    };
    CachedRun first, second;
    std::thread one([&] { first = run_cached(cache, a, deck, slow(a)); });
    std::thread two([&] { second = run_cached(cache, b, deck, slow(b)); });
    one.join();
    two.join();
    check::near(runs.load(), 1, 0, "simulations of one deck started at once");
    check::truth(first.ok && second.ok && (first.kept != second.kept), "one runs, the other takes its files");
    check::truth(read_text(a + "/out.txt") == "done\n" && read_text(b + "/out.txt") == "done\n", "both have the output");
}

CASE(no_cache_runs_every_time) {
    std::string a = folder(__func__, "a", "* cells\n");
    int runs = 0;
    auto simulate = [&] {
        ++runs;
        return true;
    };
    run_cached("", a, deck, simulate);
    run_cached("", a, deck, simulate);
    check::near(runs, 2, 0, "simulations without a cache");
}

}  // namespace

int main(int argc, char** argv) { return check::main(argc, argv); }
