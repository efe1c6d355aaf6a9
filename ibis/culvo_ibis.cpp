// culvo_ibis: writes ibis/culvo.ibs from ngspice runs at tt, ss_hot and ff_cold
#include <unistd.h>

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "../meas/culvo_meas.h"
#include "ibis_file.h"
#include "ibis_runs.h"

using namespace culvo;

namespace {

void write_file(const std::string &path, const std::string &text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path);
}

std::string working_folder() {
    char path[4096];
    if (!getcwd(path, sizeof path)) throw std::runtime_error("getcwd failed");
    return path;
}

int run(int argc, char **argv) {
    std::string out = "build/ibis/culvo.ibs", dir = "build/ibis/runs", command = "make ibis";
    int jobs = 2;
    bool reuse = false;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw std::runtime_error(arg + " needs a value");
            return argv[++i];
        };
        if (arg == "--out") out = value();
        else if (arg == "--dir") dir = value();
        else if (arg == "--jobs") jobs = std::stoi(value());
        else if (arg == "--reuse") reuse = true;
        else throw std::runtime_error("unknown option " + arg);
    }
    const char *pdk = std::getenv("PDK_ROOT");
    const std::string root = working_folder();
    dir = absolute_path(dir);
    if (std::system(("mkdir -p '" + dir + "'").c_str()) != 0) throw std::runtime_error("cannot make " + dir);

    // one deck a corner
    std::vector<Job> work;
    std::vector<std::string> folders;
    for (const auto &corner : ibis_corners()) {
        const std::string folder = dir + "/" + corner.name;
        folders.push_back(folder);
        if (reuse) continue;
        if (std::system(("mkdir -p '" + folder + "'").c_str()) != 0) throw std::runtime_error("cannot make " + folder);
        write_file(folder + "/header.sp", corner_header(corner, pdk ? pdk : ""));
        write_file(folder + "/runs.sp", characterisation_deck(corner, root, folder + "/header.sp", folder));
        work.push_back({{"ngspice", "-b", folder + "/runs.sp"}, folder + "/runs.log", folder + "/runs.err"});
    }
    double cpu = 0;
    for (const auto &[log, seconds] : run_jobs(work, jobs)) cpu += seconds;

    std::vector<CornerRuns> runs;
    for (const auto &folder : folders) {
        check_ngspice_log(folder + "/runs.log");
        runs.push_back(read_corner_runs(folder));
    }
    write_file(out, ibis_file_text(runs, command));
    std::printf("culvo_ibis: wrote %s from %zu corners, %.1f CPU s of ngspice\n", out.c_str(), runs.size(), cpu);
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    try {
        return run(argc, argv);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "culvo_ibis: %s\n", error.what());
        return 1;
    }
}
