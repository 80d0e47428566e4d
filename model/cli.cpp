#include "cli.hpp"
#include "measure.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <exception>
#include <iostream>
#include <sstream>

namespace rovic {

double number(const std::string& option, const std::string& text)
{
    errno = 0;
    char* stop = nullptr;
    const double value = std::strtod(text.c_str(), &stop);
    if (text.empty() || *stop != '\0' || errno == ERANGE || !std::isfinite(value))
        throw BadInput(option + " needs a number, got '" + text + "'");
    return value;
}

int whole(const std::string& option, const std::string& text)
{
    const double value = number(option, text);
    if (value != std::floor(value) || std::fabs(value) > 1e6)
        throw BadInput(option + " needs a whole number, got '" + text + "'");
    return static_cast<int>(value);
}

std::vector<double> numbers(const std::string& option, const std::string& text, std::size_t count)
{
    std::vector<double> values;
    std::istringstream stream(text);
    std::string field;
    while (std::getline(stream, field, ','))
        values.push_back(number(option, field));
    if (values.size() != count || text.back() == ',')
        throw BadInput(option + " needs " + std::to_string(count) + " numbers separated by commas, got '" + text + "'");
    return values;
}

void read_options(int argc, char** argv,
                  const std::function<bool(const std::string& option, const std::string& value)>& take)
{
    for (int i = 1; i < argc; i += 2) {
        const std::string option = argv[i];
        if (i + 1 >= argc)
            throw BadInput(option + " needs a value");
        if (!take(option, argv[i + 1]))
            throw BadInput("unknown option " + option);
    }
}

int run_tool(const std::string& name, const char* usage, int argc, char** argv, const std::function<int()>& body)
{
    if (argc == 2 && (std::string(argv[1]) == "--help" || std::string(argv[1]) == "-h")) {
        std::cout << usage;
        return 0;
    }

    try {
        return body();
    } catch (const BadInput& why) {
        std::cerr << name << ": " << why.what() << '\n';
        if (argc < 2)
            std::cerr << usage;
        return 2;
    } catch (const std::exception& why) {
        std::cerr << name << ": " << why.what() << '\n';
        return 1;
    }
}

}
