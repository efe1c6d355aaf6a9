// Input keys and locks for the block-run cache
#include "run_cache.h"

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <cerrno>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <iterator>
#include <stdexcept>

namespace culvo {

namespace {

// FNV-1a, 64 bits
struct Hash {
    std::uint64_t value = 14695981039346656037ull;
    void add(const std::string &text) {
        for (unsigned char c : text) {
            value ^= c;
            value *= 1099511628211ull;
        }
        // a separator, so that "ab" + "c" differs from "a" + "bc"
        value ^= 0xff;
        value *= 1099511628211ull;
    }
};

std::ifstream open(const std::string &path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cache key: cannot read " + path);
    return in;
}

}  // namespace

std::string input_key(const std::vector<std::string> &files, const std::vector<std::string> &spice_files,
                      const std::string &extra) {
    Hash hash;
    for (const auto &path : files) {
        std::ifstream in = open(path);
        hash.add(std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>()));
    }

    // signoff names the bench in a comment of its cell netlist
    for (const auto &path : spice_files) {
        std::ifstream in = open(path);
        std::string line;
        while (std::getline(in, line)) {
            const auto first = line.find_first_not_of(" \t");
            if (first == std::string::npos || line[first] == '*') continue;
            hash.add(line);
        }
    }
    hash.add(extra);

    char text[17];
    std::snprintf(text, sizeof text, "%016llx", static_cast<unsigned long long>(hash.value));
    return text;
}

FileLock::FileLock(const std::string &path) {
    fd_ = ::open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
    if (fd_ < 0) throw std::runtime_error("cannot open lock " + path);
    while (flock(fd_, LOCK_EX) != 0) {
        if (errno != EINTR) {
            ::close(fd_);
            throw std::runtime_error("cannot lock " + path);
        }
    }
}

FileLock::~FileLock() {
    if (fd_ >= 0) {
        flock(fd_, LOCK_UN);
        ::close(fd_);
    }
}

}  // namespace culvo
