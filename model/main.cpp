// Loop model command line

#include <iostream>
#include <string>
#include <vector>

#include "params.hpp"
#include "runs.hpp"

namespace {

const char* usage =
    "usage: pll_model PARAMS.json COMMAND ...\n"
    "  cold N\n"
    "  dropout N\n"
    "  dropout_low N\n"
    "  trace N OUT.csv\n"
    "  loopgain N BAND TRIM VLOCK\n"
    "  step N BAND TRIM VCTRL0 ERROR0_S STOP_S OUT.csv\n"
    "  noise N BAND TRIM VLOCK [OUT.csv]\n"
    "  logic\n";

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> words(argv + 1, argv + argc);
    if (words.size() < 2) {
        std::cerr << usage;
        return 2;
    }
    std::vector<std::string> args(words.begin() + 2, words.end());
    const std::string& command = words[1];
    try {
        pll::Parameters p = pll::Parameters::load(words[0]);
        if (command == "cold") return pll::run_cold(p, args, std::cout);
        if (command == "dropout") return pll::run_dropout(p, args, std::cout);
        if (command == "dropout_low") return pll::run_dropout_low(p, args, std::cout);
        if (command == "trace") return pll::run_trace(p, args, std::cout);
        if (command == "loopgain") return pll::run_loopgain(p, args, std::cout);
        if (command == "step") return pll::run_step(p, args, std::cout);
        if (command == "noise") return pll::run_noise(p, args, std::cout);
        if (command == "logic") return pll::run_logic(p, args, std::cout);
        std::cerr << "pll_model: unknown command '" << command << "'\n" << usage;
        return 2;
    } catch (const pll::UsageError& error) {
        std::cerr << "pll_model: " << error.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "pll_model: " << error.what() << "\n";
        return 1;
    }
}
