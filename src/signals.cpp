#include "signals.h"
#include "error.h"

#include <atomic>
#include <cerrno>
#include <climits>
#include <cstring>
#include <iterator>
#include <memory>
#include <stdexcept>

#include <signal.h>
#include <sys/prctl.h>
#include <sys/wait.h>
#include <unistd.h>

namespace uvt {

namespace {

constexpr int stop_signals[] = {SIGTERM, SIGINT, SIGHUP};
constexpr std::size_t stop_count = std::size(stop_signals);

// children of the run
std::atomic<int> caught_signal{0};
std::unique_ptr<std::atomic<pid_t>[]> child_slots;
std::atomic<std::size_t> child_capacity{0};
struct sigaction earlier_actions[stop_count];
bool installed[stop_count] = {};

extern "C" void stop_children(int signal)
{
    int none = 0;
    caught_signal.compare_exchange_strong(none, signal);
    std::size_t capacity = child_capacity.load();
    for (std::size_t k = 0; k < capacity; ++k) {
        pid_t child = child_slots[k].load();
        if (child > 0)
            ::kill(child, SIGTERM);
    }
}

// temporary file being written
std::atomic<bool> writing{false};
char temporary_path[PATH_MAX];

extern "C" void remove_and_end(int signal)
{
    if (writing.load())
        ::unlink(temporary_path);

    // SA_RESETHAND has put back the default action, which ends the process when the handler returns
    ::raise(signal);
}

// Installs the handler for one stop signal, unless the process inherited it
// as ignored. False when it was left ignored.
bool catch_stop_signal(int signal, void (*handler)(int), int flags, struct sigaction* earlier)
{
    struct sigaction action {};
    action.sa_handler = handler;
    sigemptyset(&action.sa_mask);
    for (int other : stop_signals)
        sigaddset(&action.sa_mask, other);
    action.sa_flags = flags;
    if (::sigaction(signal, nullptr, earlier) != 0)
        throw std::runtime_error("cannot read the action of " + signal_name(signal));
    if (earlier->sa_handler == SIG_IGN)
        return false;
    if (::sigaction(signal, &action, nullptr) != 0)
        throw std::runtime_error("cannot catch " + signal_name(signal));
    return true;
}

void clear_slot(pid_t child)
{
    std::size_t capacity = child_capacity.load();
    for (std::size_t k = 0; k < capacity; ++k) {
        pid_t expected = child;
        if (child_slots[k].compare_exchange_strong(expected, 0))
            return;
    }
}

}

RunSignals::RunSignals(std::size_t children)
{
    caught_signal = 0;
    child_slots.reset(new std::atomic<pid_t>[children]);
    for (std::size_t k = 0; k < children; ++k)
        child_slots[k] = 0;
    child_capacity = children;

    for (std::size_t k = 0; k < stop_count; ++k)
        installed[k] = catch_stop_signal(stop_signals[k], stop_children, SA_RESTART, &earlier_actions[k]);
}

RunSignals::~RunSignals()
{
    for (std::size_t k = 0; k < stop_count; ++k) {
        if (installed[k])
            ::sigaction(stop_signals[k], &earlier_actions[k], nullptr);
        installed[k] = false;
    }
    child_capacity = 0;
    child_slots.reset();
}

int RunSignals::caught()
{
    return caught_signal.load();
}

void add_child(pid_t child)
{
    std::size_t capacity = child_capacity.load();
    if (capacity == 0)
        return;
    bool placed = false;
    for (std::size_t k = 0; k < capacity && !placed; ++k) {
        pid_t empty = 0;
        placed = child_slots[k].compare_exchange_strong(empty, child);
    }
    if (!placed)
        throw std::logic_error("the run started more children than its list holds");

    // a signal caught before the child was on the list did not reach it
    if (caught_signal.load() != 0)
        ::kill(child, SIGTERM);
}

ChildEnd wait_for_child(pid_t child)
{
    siginfo_t info {};
    while (::waitid(child > 0 ? P_PID : P_ALL, static_cast<id_t>(child), &info, WEXITED | WNOWAIT) != 0) {
        if (errno != EINTR)
            throw std::runtime_error(std::string("waiting for a child process failed: ") + std::strerror(errno));
    }
    clear_slot(info.si_pid);

    int status = 0;
    while (::waitpid(info.si_pid, &status, 0) < 0) {
        if (errno != EINTR)
            throw std::runtime_error(std::string("reaping a child process failed: ") + std::strerror(errno));
    }
    if (WIFSIGNALED(status))
        return {info.si_pid, 128 + WTERMSIG(status), true};
    return {info.si_pid, WEXITSTATUS(status), false};
}

void follow_parent(pid_t parent)
{
    sigset_t interrupt;
    sigemptyset(&interrupt);
    sigaddset(&interrupt, SIGINT);
    if (::sigprocmask(SIG_BLOCK, &interrupt, nullptr) != 0)
        throw std::runtime_error("cannot block SIGINT");
    if (::prctl(PR_SET_PDEATHSIG, SIGTERM) != 0)
        throw std::runtime_error(std::string("cannot ask for SIGTERM at the run's end: ") + std::strerror(errno));

    // the run may have died before prctl, and then this process belongs to another parent already
    if (::getppid() != parent)
        ::raise(SIGTERM);
}

void remove_temporary_file_on_signal()
{
    for (int signal : stop_signals) {
        struct sigaction earlier {};
        catch_stop_signal(signal, remove_and_end, SA_RESETHAND, &earlier);
    }
}

TemporaryFileGuard::TemporaryFileGuard(const std::filesystem::path& file)
{
    const std::string& text = file.native();
    if (text.size() >= sizeof temporary_path)
        throw InputError("the path " + text + " is longer than " + std::to_string(sizeof temporary_path - 1) +
                         " characters");
    writing = false;
    std::memcpy(temporary_path, text.c_str(), text.size() + 1);
    writing = true;
}

TemporaryFileGuard::~TemporaryFileGuard()
{
    writing = false;
}

std::string signal_name(int signal)
{
    const char* abbreviation = ::sigabbrev_np(signal);
    return abbreviation ? std::string("SIG") + abbreviation : "signal " + std::to_string(signal);
}

}
