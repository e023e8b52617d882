#include "common/deck_cache.hpp"

#include <fcntl.h>
#include <sys/file.h>
#include <sys/stat.h>
#include <unistd.h>

#include <cctype>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "common/ngspice.hpp"

namespace fs = std::filesystem;

namespace orgalow {

namespace {

// Two 64-bit FNV-1a sums with different multipliers, printed as 32 hex digits.
struct Hash {
    std::uint64_t a = 14695981039346656037ull, b = 0x6c62272e07bb0142ull;
    void add(const std::string& text) {
        for (unsigned char c : text) {
            a = (a ^ c) * 1099511628211ull;
            b = (b ^ c) * 0x9e3779b97f4a7c15ull;
        }
        a = (a ^ 0xff) * 1099511628211ull;  // end of a piece, so that "ab"+"c" differs from "a"+"bc"
        b = (b ^ 0xff) * 0x9e3779b97f4a7c15ull;
    }
    std::string hex() const {
        char text[40];
        std::snprintf(text, sizeof text, "%016llx%016llx", static_cast<unsigned long long>(a),
                      static_cast<unsigned long long>(b));
        return text;
    }
};

// Path, size and modification time of a file that is keyed without being read.
std::string stamp(const std::string& path) {
    struct stat info {};
    if (stat(path.c_str(), &info) != 0) throw std::runtime_error("deck cache: cannot read " + path);
    return path + " " + std::to_string(info.st_size) + " " + std::to_string(info.st_mtim.tv_sec) + "." +
           std::to_string(info.st_mtim.tv_nsec);
}

bool under_kit(const fs::path& path) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) return false;
    std::error_code error;
    fs::path kit = fs::weakly_canonical(root, error);
    if (error) return false;
    auto k = kit.begin();
    for (auto p = path.begin(); k != kit.end(); ++k, ++p)
        if (p == path.end() || *p != *k) return false;
    return true;
}

std::string text_key(const std::string& text, const fs::path& folder, int depth);

std::string file_key(const fs::path& file, int depth) {
    if (depth > 20) throw std::runtime_error("deck cache: includes nest deeper than 20 at " + file.string());
    fs::path path = fs::weakly_canonical(file);
    if (under_kit(path)) {
        Hash hash;
        hash.add("kit " + stamp(path.string()));
        return hash.hex();
    }
    if (!fs::is_regular_file(path)) throw std::runtime_error("deck cache: cannot read " + path.string());
    return text_key(read_text(path.string()), path.parent_path(), depth + 1);
}

// The text line by line, each .include or .lib of a file replaced by that file's key. A .lib
// line with a single word opens a section of a library and stays as it is.
std::string text_key(const std::string& text, const fs::path& folder, int depth) {
    static const std::regex include(R"re(^\s*\.(include|inc|lib)\s+("([^"]*)"|'([^']*)'|(\S+))\s*(\S*)\s*$)re",
                                    std::regex::icase);
    Hash hash;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);) {
        std::size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '*') continue;  // blank lines and comments
        std::smatch match;
        if (std::regex_match(line, match, include)) {
            std::string kind = match[1].str();
            for (char& c : kind) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
            std::string name = match[3].matched ? match[3].str() : match[4].matched ? match[4].str() : match[5].str();
            std::string section = match[6].str();
            if (kind == "lib" && section.empty() && !match[3].matched && !match[4].matched) {
                hash.add(line);  // a section of the library being read
                continue;
            }
            fs::path path(name);
            if (path.is_relative()) path = folder / path;
            hash.add("." + kind + " " + file_key(path, depth) + " " + section);
            continue;
        }
        hash.add(line);
    }
    return hash.hex();
}

// Path, size and time of the first ngspice on PATH.
std::string simulator_stamp() {
    const char* path = std::getenv("PATH");
    std::istringstream folders(path ? path : "");
    for (std::string folder; std::getline(folders, folder, ':');) {
        fs::path candidate = fs::path(folder.empty() ? "." : folder) / "ngspice";
        if (access(candidate.c_str(), X_OK) == 0) return stamp(fs::weakly_canonical(candidate).string());
    }
    throw std::runtime_error("deck cache: no ngspice on PATH");
}

class Lock {
public:
    explicit Lock(const std::string& path) : fd_(open(path.c_str(), O_CREAT | O_RDWR, 0644)) {
        if (fd_ < 0) throw std::runtime_error("deck cache: cannot open " + path);
        if (flock(fd_, LOCK_EX) != 0) {
            close(fd_);
            throw std::runtime_error("deck cache: cannot lock " + path);
        }
    }
    ~Lock() {
        flock(fd_, LOCK_UN);
        close(fd_);
    }
    Lock(const Lock&) = delete;
    Lock& operator=(const Lock&) = delete;

private:
    int fd_;
};

}  // namespace

std::string deck_key(const std::string& folder, const std::string& deck_text) {
    Hash hash;
    hash.add(text_key(deck_text, fs::absolute(folder), 0));
    const char* init = std::getenv("SPICE_USERINIT_DIR");
    std::string init_file = init ? std::string(init) + "/.spiceinit" : "";
    hash.add(!init_file.empty() && fs::exists(init_file) ? read_text(init_file) : "no init file");
    hash.add(simulator_stamp());
    return hash.hex();
}

CachedRun run_cached(const std::string& cache, const std::string& folder, const std::string& deck_text,
                     const std::function<bool()>& simulate) {
    if (cache.empty()) return {simulate(), false};
    std::string key = deck_key(folder, deck_text);
    fs::create_directories(cache);
    fs::path kept = fs::path(cache) / key, done = fs::path(cache) / (key + ".done");
    Lock lock(cache + "/" + key + ".lock");
    if (fs::exists(done)) {
        // files the folder already holds (its own setup) stay as they are
        for (const auto& entry : fs::recursive_directory_iterator(kept)) {
            fs::path target = fs::path(folder) / fs::relative(entry.path(), kept);
            if (entry.is_directory())
                fs::create_directories(target);
            else if (!fs::exists(target))
                fs::copy_file(entry.path(), target);
        }
        return {true, true};
    }
    bool ok = simulate();
    if (ok) {
        fs::path partial = fs::path(cache) / (key + ".partial");
        fs::remove_all(partial);
        fs::copy(folder, partial, fs::copy_options::recursive);
        fs::remove_all(kept);
        fs::rename(partial, kept);
        write_text(done.string(), "kept from " + fs::absolute(folder).string() + "\n");
    }
    return {ok, false};
}

}  // namespace orgalow
