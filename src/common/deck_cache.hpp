#pragma once
#include <functional>
#include <string>

namespace orgalow {

// The files that an ngspice deck leaves in its folder, kept under a key made of everything
// that the run reads, so that a second bench of one sign-off run that characterises the same
// cells at the same corner copies the first one's results instead of simulating them again.
//
// The key is a hash of the deck's text without its blank and comment lines (signoff names
// the bench in the first line of each bench's netlist), every .include and .lib line replaced
// by the key of the file that it names (followed to any depth, relative paths against the
// including file's folder), with the ngspice init file in SPICE_USERINIT_DIR and the path,
// size and time of the ngspice on PATH. Files under PDK_ROOT are keyed by path, size and
// modification time rather than read, since the kit's library runs to tens of megabytes and
// does not change under a run. A file that can't be read is an error, never a key.
std::string deck_key(const std::string& folder, const std::string& deck_text);

struct CachedRun {
    bool ok = false;    // the run, or the run that left the kept files, succeeded
    bool kept = false;  // the files came from the cache
};

// Runs `simulate` (which writes folder/NAME.sp and its outputs) unless `cache` holds the
// deck's key, in which case the kept files are copied into `folder`. After a run that
// succeeded the folder's files are kept under the key. A lock file for the key makes a
// second process with the same deck wait for the first and then copy its files. An empty
// `cache` runs the deck every time.
CachedRun run_cached(const std::string& cache, const std::string& folder, const std::string& deck_text,
                     const std::function<bool()>& simulate);

}  // namespace orgalow
