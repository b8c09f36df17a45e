#include "signals.h"

#include <gtest/gtest.h>

#include <csignal>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>

#include <sys/prctl.h>
#include <sys/wait.h>
#include <unistd.h>

namespace uvt {
namespace {

namespace fs = std::filesystem;

// the wait status of a child process that runs the body and exits with its result
int in_child(const std::function<int()>& body)
{
    pid_t child = ::fork();
    if (child == 0)
        ::_exit(body());
    int status = -1;
    if (child < 0 || ::waitpid(child, &status, 0) != child)
        return -1;
    return status;
}

bool ended_by(int status, int signal)
{
    return WIFSIGNALED(status) && WTERMSIG(status) == signal;
}

bool exited_with(int status, int code)
{
    return WIFEXITED(status) && WEXITSTATUS(status) == code;
}

fs::path scratch_file(const std::string& name)
{
    fs::path file = fs::temp_directory_path() / ("uvt_signals_" + std::to_string(::getpid()) + "_" + name);
    std::ofstream(file) << "half\n";
    return file;
}

// a child that waits for SIGTERM at its default action, and has said so on the pipe before the parent goes on
pid_t start_sleeper()
{
    int pipe_ends[2];
    if (::pipe(pipe_ends) != 0)
        return -1;
    pid_t child = ::fork();
    if (child == 0) {
        ::signal(SIGTERM, SIG_DFL);
        char ready = 1;
        if (::write(pipe_ends[1], &ready, 1) != 1)
            ::_exit(3);
        for (;;)
            ::pause();
    }
    char ready = 0;
    bool said = ::read(pipe_ends[0], &ready, 1) == 1;
    ::close(pipe_ends[0]);
    ::close(pipe_ends[1]);
    return said ? child : -1;
}

TEST(TemporaryFile, SignalDuringWriteRemovesIt)
{
    fs::path file = scratch_file("during");
    int status = in_child([&] {
        remove_temporary_file_on_signal();
        TemporaryFileGuard guard(file);
        std::raise(SIGTERM);
        return 0;
    });
    EXPECT_TRUE(ended_by(status, SIGTERM)) << "wait status " << status;
    EXPECT_FALSE(fs::exists(file));
    fs::remove(file);
}

TEST(TemporaryFile, SignalAfterWriteKeepsFile)
{
    fs::path file = scratch_file("after");
    int status = in_child([&] {
        remove_temporary_file_on_signal();
        { TemporaryFileGuard guard(file); }
        std::raise(SIGHUP);
        return 0;
    });
    EXPECT_TRUE(ended_by(status, SIGHUP)) << "wait status " << status;
    EXPECT_TRUE(fs::exists(file));
    fs::remove(file);
}

TEST(TemporaryFile, InheritedIgnoredSignalStaysIgnored)
{
    fs::path file = scratch_file("ignored");
    int status = in_child([&] {
        std::signal(SIGHUP, SIG_IGN);
        remove_temporary_file_on_signal();
        TemporaryFileGuard guard(file);
        std::raise(SIGHUP);
        return 0;
    });
    EXPECT_TRUE(exited_with(status, 0)) << "wait status " << status;
    EXPECT_TRUE(fs::exists(file));
    fs::remove(file);
}

TEST(RunSignals, SendsSigtermToEveryChild)
{
    int status = in_child([] {
        std::signal(SIGINT, SIG_DFL);
        RunSignals signals(2);
        pid_t first = start_sleeper();
        pid_t second = start_sleeper();
        if (first < 0 || second < 0)
            return 2;
        add_child(first);
        add_child(second);
        std::raise(SIGINT);
        ChildEnd one = wait_for_child();
        ChildEnd other = wait_for_child();
        bool both = one.pid + other.pid == first + second && one.pid != other.pid;
        bool terminated = one.signalled && one.code == 128 + SIGTERM && other.signalled && other.code == 128 + SIGTERM;
        return both && terminated && RunSignals::caught() == SIGINT ? 0 : 1;
    });
    EXPECT_TRUE(exited_with(status, 0)) << "wait status " << status;
}

TEST(RunSignals, ChildAddedAfterSignalIsEndedAtOnce)
{
    int status = in_child([] {
        RunSignals signals(1);
        std::raise(SIGTERM);
        pid_t child = start_sleeper();
        if (child < 0)
            return 2;
        add_child(child);
        ChildEnd end = wait_for_child(child);
        return end.pid == child && end.signalled && end.code == 128 + SIGTERM ? 0 : 1;
    });
    EXPECT_TRUE(exited_with(status, 0)) << "wait status " << status;
}

TEST(WaitForChild, GivesExitStatusOrSignal)
{
    int status = in_child([] {
        pid_t exiting = ::fork();
        if (exiting == 0)
            ::_exit(7);
        ChildEnd exited = wait_for_child(exiting);
        pid_t sleeper = start_sleeper();
        if (sleeper < 0)
            return 2;
        ::kill(sleeper, SIGTERM);
        ChildEnd killed = wait_for_child();
        bool first = exited.pid == exiting && !exited.signalled && exited.code == 7;
        bool second = killed.pid == sleeper && killed.signalled && killed.code == 128 + SIGTERM;
        return first && second ? 0 : 1;
    });
    EXPECT_TRUE(exited_with(status, 0)) << "wait status " << status;
}

TEST(RunSignals, KeepsFirstSignalInEitherOrder)
{
    for (auto [first, second] : {std::pair{SIGTERM, SIGHUP}, std::pair{SIGHUP, SIGTERM}}) {
        int status = in_child([first = first, second = second] {
            RunSignals signals(1);
            std::raise(first);
            std::raise(second);
            return RunSignals::caught() == first ? 0 : 1;
        });
        EXPECT_TRUE(exited_with(status, 0)) << signal_name(first) << " then " << signal_name(second);
    }
}

TEST(RunSignals, InheritedIgnoredSignalStaysIgnored)
{
    int status = in_child([] {
        std::signal(SIGHUP, SIG_IGN);
        RunSignals signals(1);
        std::raise(SIGHUP);
        return RunSignals::caught() == 0 ? 0 : 1;
    });
    EXPECT_TRUE(exited_with(status, 0)) << "wait status " << status;
}

TEST(RunSignals, RestoresEarlierActions)
{
    int status = in_child([] {
        { RunSignals signals(1); }
        std::raise(SIGTERM);
        return 0;
    });
    EXPECT_TRUE(ended_by(status, SIGTERM)) << "wait status " << status;
}

TEST(FollowParent, EndsAtOnceUnderAnotherParent)
{
    int status = in_child([] {
        follow_parent(::getpid());
        return 0;
    });
    EXPECT_TRUE(ended_by(status, SIGTERM)) << "wait status " << status;
}

TEST(FollowParent, BlocksSigint)
{
    int status = in_child([] {
        std::signal(SIGINT, SIG_DFL);
        follow_parent(::getppid());
        std::raise(SIGINT);
        return 0;
    });
    EXPECT_TRUE(exited_with(status, 0)) << "wait status " << status;
}

// The middle process starts the follower and dies; the outer process, a
// subreaper, adopts the follower and reaps it.
TEST(FollowParent, EndsWhenParentDies)
{
    int status = in_child([] {
        if (::prctl(PR_SET_CHILD_SUBREAPER, 1) != 0)
            return 2;
        int pipe_ends[2];
        if (::pipe(pipe_ends) != 0)
            return 2;
        pid_t middle = ::fork();
        if (middle == 0) {
            pid_t parent = ::getpid();
            pid_t follower = ::fork();
            if (follower == 0) {
                follow_parent(parent);
                char ready = 1;
                if (::write(pipe_ends[1], &ready, 1) != 1)
                    ::_exit(3);
                for (;;)
                    ::pause();
            }
            char ready = 0;
            if (::read(pipe_ends[0], &ready, 1) != 1)
                ::_exit(3);
            ::_exit(0);
        }
        ::close(pipe_ends[1]);
        int middle_status = 0;
        if (::waitpid(middle, &middle_status, 0) != middle || !exited_with(middle_status, 0))
            return 2;
        int follower_status = 0;
        pid_t follower = ::wait(&follower_status);
        return follower > 0 && ended_by(follower_status, SIGTERM) ? 0 : 1;
    });
    EXPECT_TRUE(exited_with(status, 0)) << "wait status " << status;
}

TEST(SignalName, NamesSignal)
{
    EXPECT_EQ(signal_name(SIGTERM), "SIGTERM");
    EXPECT_EQ(signal_name(SIGINT), "SIGINT");
    EXPECT_EQ(signal_name(SIGHUP), "SIGHUP");
}

}
}
