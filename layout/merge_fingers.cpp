// merge_fingers EXTRACTED SCHEMATIC CELL OUT
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "fingers.h"

namespace {

std::string read(const std::string &path) {
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("merge_fingers: cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

int main(int argc, char **argv) {
    if (argc != 5) {
        std::fprintf(stderr, "usage: merge_fingers EXTRACTED SCHEMATIC CELL OUT\n");
        return 2;
    }
    try {
        std::string merged = culvo::merge_fingers(read(argv[1]), culvo::subckt_line(read(argv[2]), argv[3]));
        std::ofstream out(argv[4]);
        out << merged;
        if (!out)
            throw std::runtime_error(std::string("merge_fingers: cannot write ") + argv[4]);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "%s\n", error.what());
        return 1;
    }
    return 0;
}
