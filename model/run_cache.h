// Block-run figures kept under a key of their inputs, so that a second bench at the same corner
// takes them instead of simulating again
#pragma once

#include <string>
#include <vector>

namespace culvo {

// 16 hex digits over the files' bytes, the SPICE files' lines other than comments, and extra
std::string input_key(const std::vector<std::string> &files, const std::vector<std::string> &spice_files,
                      const std::string &extra);

// exclusive flock(2) on path, held for the object's life
class FileLock {
public:
    explicit FileLock(const std::string &path);
    ~FileLock();
    FileLock(const FileLock &) = delete;
    FileLock &operator=(const FileLock &) = delete;

private:
    int fd_ = -1;
};

}  // namespace culvo
