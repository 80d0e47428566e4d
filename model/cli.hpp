#pragma once

#include <cstddef>
#include <functional>
#include <string>
#include <vector>

namespace rovic {

// option values
double number(const std::string& option, const std::string& text);
int whole(const std::string& option, const std::string& text);
std::vector<double> numbers(const std::string& option, const std::string& text, std::size_t count);

// Every option takes one value. take() returns false for an option it does not know.
void read_options(int argc, char** argv,
                  const std::function<bool(const std::string& option, const std::string& value)>& take);

// Exit 0 after --help, 2 on BadInput and 1 on any other exception.
int run_tool(const std::string& name, const char* usage, int argc, char** argv, const std::function<int()>& body);

}
