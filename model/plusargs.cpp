// Plusarg list for the model harness

#include <fstream>
#include <iterator>
#include <string>
#include <vector>

#include "svdpi.h"

// SystemVerilog can test for a named plusarg but cannot list them, so the
// harness reads its own command line to reject a misspelt one.
static const std::vector<std::string>& plusargs() {
    static std::vector<std::string> list;
    static bool loaded = false;
    if (!loaded) {
        loaded = true;
        std::ifstream file("/proc/self/cmdline", std::ios::binary);
        std::string text((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
        std::string::size_type start = 0;
        while (start < text.size()) {
            std::string::size_type end = text.find('\0', start);
            if (end == std::string::npos) end = text.size();
            std::string argument = text.substr(start, end - start);
            if (!argument.empty() && argument[0] == '+') list.push_back(argument);
            start = end + 1;
        }
    }
    return list;
}

extern "C" int model_plusarg_count() { return static_cast<int>(plusargs().size()); }

extern "C" const char* model_plusarg(int index) {
    if (index < 0 || index >= model_plusarg_count()) return "";
    return plusargs()[index].c_str();
}
