#pragma once

#include <sys/wait.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>

namespace rovic::test {

inline std::string cli;
inline std::string scratch;
inline std::string capture;
inline int cases = 0;
inline int checks = 0;
inline int failures = 0;

// assertions
inline void check(bool ok, const std::string& what)
{
    ++checks;
    if (!ok) {
        ++failures;
        std::cerr << "FAIL " << what << '\n';
    }
}

inline void near(double got, double want, double tolerance, const std::string& what)
{
    std::ostringstream text;
    text << what << " (got " << got << ", want " << want << " +- " << tolerance << ')';
    check(std::fabs(got - want) <= tolerance, text.str());
}

template <typename Exception>
void throws(const std::function<void()>& action, const std::string& what)
{
    try {
        action();
    } catch (const Exception&) {
        check(true, what);
        return;
    } catch (...) {
    }
    check(false, what + " (expected exception)");
}

// cases
inline void run_case(const char* name, void (*body)())
{
    ++cases;
    const int before = failures;
    body();
    if (failures != before)
        std::cerr << "  in " << name << '\n';
}

inline bool start(int argc, char** argv, const std::string& usage, const std::string& stem)
{
    if (argc != 3) {
        std::cerr << usage << '\n';
        return false;
    }
    cli = argv[1];
    scratch = argv[2];
    capture = stem;
    return true;
}

inline int finish(const std::string& name)
{
    std::cout << name << ": " << cases << " cases, " << checks << " checks, " << failures << " failed\n";
    return failures == 0 ? 0 : 1;
}

// files
inline void write_text(const std::string& path, const std::string& text)
{
    std::ofstream(path) << text;
}

inline std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

// command line tool
struct CliResult {
    int status = -1;
    std::string out;
    std::string err;
    std::map<std::string, std::string> figures;
};

inline CliResult run_cli(const std::string& arguments)
{
    CliResult result;
    const std::string out = scratch + "/" + capture + ".out";
    const std::string err = scratch + "/" + capture + ".err";
    const int raw = std::system((cli + " " + arguments + " >" + out + " 2>" + err).c_str());
    result.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    result.out = read_text(out);
    result.err = read_text(err);

    std::istringstream lines(result.out);
    std::string line;
    while (std::getline(lines, line)) {
        const auto equals = line.find(" = ");
        if (equals != std::string::npos)
            result.figures[line.substr(0, equals)] = line.substr(equals + 3);
    }
    return result;
}

inline double figure(const CliResult& result, const std::string& name)
{
    const auto found = result.figures.find(name);
    if (found == result.figures.end()) {
        check(false, "cli printed " + name);
        return std::nan("");
    }

    char* stop = nullptr;
    const double value = std::strtod(found->second.c_str(), &stop);
    if (stop == found->second.c_str()) {
        check(false, "cli printed a number for " + name);
        return std::nan("");
    }
    return value;
}

}
