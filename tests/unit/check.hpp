#pragma once
#include <cmath>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>

// Named cases, run one at a time by CTest: `measure_test CASE`.
namespace check {

inline std::map<std::string, std::function<void()>>& cases() {
    static std::map<std::string, std::function<void()>> all;
    return all;
}

struct Register {
    Register(const std::string& name, std::function<void()> body) { cases()[name] = std::move(body); }
};

struct Failure {
    std::string what;
};

inline void near(double got, double want, double tolerance, const std::string& what) {
    if (!(std::fabs(got - want) <= tolerance)) {
        std::ostringstream text;
        text << what << ": got " << got << ", want " << want << " +- " << tolerance;
        throw Failure{text.str()};
    }
}

inline void truth(bool value, const std::string& what) {
    if (!value) throw Failure{what};
}

template <typename Body>
void throws(Body body, const std::string& what) {
    try {
        body();
    } catch (const std::exception&) {
        return;
    }
    throw Failure{what + ": no exception"};
}

inline int main(int argc, char** argv) {
    if (argc != 2 || !cases().count(argv[1])) {
        std::cerr << "usage: " << argv[0] << " CASE, one of:";
        for (const auto& entry : cases()) std::cerr << " " << entry.first;
        std::cerr << "\n";
        return 2;
    }
    try {
        cases()[argv[1]]();
    } catch (const Failure& failure) {
        std::cout << "FAIL " << argv[1] << ": " << failure.what << "\n";
        return 1;
    } catch (const std::exception& error) {
        std::cout << "FAIL " << argv[1] << ": unexpected exception: " << error.what() << "\n";
        return 1;
    }
    std::cout << "PASS " << argv[1] << "\n";
    return 0;
}

}  // namespace check

#define CASE(name) \
    static void name(); \
    static check::Register register_##name(#name, name); \
    static void name()
