// Self-checking logic bench

#include "runs.hpp"
#include "session.hpp"

namespace pll {

int run_logic(const Parameters&, const std::vector<std::string>&, std::ostream& out) {
    say(out, "no cases yet");
    return 1;
}

}  // namespace pll
