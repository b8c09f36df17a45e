#pragma once

#include <cstddef>
#include <filesystem>
#include <string>

#include <sys/types.h>

namespace uvt {

// SIGTERM, SIGINT and SIGHUP in the run. The handler records the first
// signal and sends SIGTERM to every child on the list, so that the run can
// stop starting children, wait for them and end. A signal that the process
// inherited as ignored, as SIGHUP is under nohup, stays ignored.
class RunSignals {
public:
    explicit RunSignals(std::size_t children);
    ~RunSignals();
    RunSignals(const RunSignals&) = delete;
    RunSignals& operator=(const RunSignals&) = delete;

    // the first signal caught, or 0
    static int caught();
};

// puts a started child on the list of the live RunSignals, and signals it at once when a signal came first
void add_child(pid_t child);

struct ChildEnd {
    pid_t pid;
    int code;  // the exit status, or 128 plus the signal that ended the child
    bool signalled;
};

// Waits for the child, or for any child when given 0, and reaps it. The child
// leaves the list before it is reaped, so that the handler never signals a
// reused process id.
ChildEnd wait_for_child(pid_t child = 0);

// For a process started by run with the run's process id. Ends this process
// with SIGTERM when the run dies, and at once when the run died before this
// was set. Blocks SIGINT, because libngspice takes SIGINT to interrupt the
// running command, which fails an analysis and leaves the process alive.
// The run sends SIGTERM instead.
void follow_parent(pid_t parent);

// SIGTERM, SIGINT and SIGHUP remove the temporary file being written, if
// any, and then end the process by the signal's default action
void remove_temporary_file_on_signal();

// Marks a temporary file as being written for as long as the guard lives.
// One file at a time.
class TemporaryFileGuard {
public:
    explicit TemporaryFileGuard(const std::filesystem::path& file);
    ~TemporaryFileGuard();
    TemporaryFileGuard(const TemporaryFileGuard&) = delete;
    TemporaryFileGuard& operator=(const TemporaryFileGuard&) = delete;
};

// SIGTERM for 15 and so on
std::string signal_name(int signal);

}
