#include <iostream>
#include <string>
#include <vector>

#include "prilok/loop_cli.hpp"

int main(int argc, char** argv) {
    std::vector<std::string> arguments(argv + 1, argv + argc);
    return prilok::run_loop_measure(arguments, std::cout, std::cerr);
}
