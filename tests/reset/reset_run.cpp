// Runs the Icarus reset test of the logic and prints unknown_outputs
#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <stdexcept>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

struct Options {
    fs::path root = ".";
    fs::path work;
    fs::path patch;
    bool expect_clean = false;
    bool expect_unknown = false;
};

Options parse(int argc, char** argv) {
    Options options;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw std::runtime_error(arg + " needs a value");
            return argv[++i];
        };
        if (arg == "--root") options.root = value();
        else if (arg == "--work") options.work = value();
        else if (arg == "--patch") options.patch = value();
        else if (arg == "--expect-clean") options.expect_clean = true;
        else if (arg == "--expect-unknown") options.expect_unknown = true;
        else throw std::runtime_error("unknown option " + arg);
    }
    if (options.work.empty()) {
        const char* folder = std::getenv("SIGNOFF_DIR");
        options.work = folder ? fs::path(folder) : options.root / "build" / "reset";
    }
    return options;
}

std::string quoted(const fs::path& path) { return "'" + path.string() + "'"; }

void run(const std::string& command, const std::string& what) {
    int status = std::system(command.c_str());
    if (status != 0) throw std::runtime_error(what + " failed (status " + std::to_string(status) + "): " + command);
}

std::vector<fs::path> sources(const fs::path& folder) {
    std::vector<fs::path> files;
    for (const auto& entry : fs::directory_iterator(folder))
        if (entry.path().extension() == ".sv") files.push_back(entry.path());
    if (files.empty()) throw std::runtime_error("no .sv files in " + folder.string());
    std::sort(files.begin(), files.end());
    return files;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Options options = parse(argc, argv);
        fs::path root = fs::absolute(options.root);
        fs::path work = fs::absolute(options.work);
        fs::create_directories(work);

        // a patched copy of the logic, or the logic itself
        fs::path rtl = root / "rtl";
        if (!options.patch.empty()) {
            fs::path copy = work / "patched";
            fs::remove_all(copy);
            fs::create_directories(copy);
            fs::copy(rtl, copy / "rtl", fs::copy_options::recursive);
            run("patch --batch --forward --silent -p1 -d " + quoted(copy) + " < " + quoted(fs::absolute(options.patch)),
                "patch");
            rtl = copy / "rtl";
        }

        // compile and run
        fs::path image = work / "reset.vvp";
        fs::path compile_log = work / "iverilog.log";
        fs::path run_log = work / "vvp.log";
        fs::remove(image);
        std::string compile = "iverilog -g2012 -s reset_tb -o " + quoted(image) + " " +
                              quoted(root / "tests" / "reset" / "reset_tb.sv");
        for (const auto& file : sources(rtl)) compile += " " + quoted(file);
        run(compile + " > " + quoted(compile_log) + " 2>&1", "iverilog (log in " + compile_log.string() + ")");
        run("vvp -n " + quoted(image) + " > " + quoted(run_log) + " 2>&1", "vvp (log in " + run_log.string() + ")");

        // figure
        std::ifstream log(run_log);
        if (!log) throw std::runtime_error("cannot read " + run_log.string());
        const std::regex figure(R"(^unknown_outputs = (\d+)$)");
        std::string line;
        int figures = 0;
        long unknown = -1;
        bool finished = false;
        while (std::getline(log, line)) {
            std::smatch match;
            if (std::regex_match(line, match, figure)) {
                unknown = std::stol(match[1]);
                ++figures;
            } else if (line.rfind("unknown: ", 0) == 0) {
                std::cout << line << "\n";
            } else if (line.find("$finish called") != std::string::npos) {
                finished = true;
            }
        }
        if (figures != 1 || !finished)
            throw std::runtime_error("the reset test did not finish with one unknown_outputs line (" + run_log.string() + ")");
        std::cout << "unknown_outputs = " << unknown << std::endl;

        if (options.expect_clean && unknown != 0) {
            std::cerr << "reset test: expected no unknown output\n";
            return 1;
        }
        if (options.expect_unknown && unknown == 0) {
            std::cerr << "reset test: the patched logic was expected to leave an output unknown\n";
            return 1;
        }
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "orgalow_reset: " << error.what() << "\n";
        return 2;
    }
}
