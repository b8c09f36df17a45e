#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace uvt {

// libngspice keeps one circuit state per process, so there is one session
// and a worker owns it
class Session {
public:
    static Session& instance();

    // call from the run folder, with HOME set to it, because ngSpice_Init reads
    // .spiceinit only from there
    void initialize(const std::filesystem::path& log_file);

    // throws SimulationError on any error line, a file that could not be
    // loaded, a failed measure or a controlled exit
    void command(const std::string& line);

    void load(const std::filesystem::path& deck);

    // the deck loaded last, which every command and analysis runs on
    const std::filesystem::path& current_deck() const { return current_deck_; }

    // runs one analysis, checks that it made a new plot whose vectors have the
    // expected length, returns the named vectors and then drops every plot
    std::map<std::string, std::vector<double>> analysis(const std::string& line, std::size_t expected_length,
                                                        const std::vector<std::string>& vectors);

    // the lines that ngspice printed for the last command
    const std::vector<std::string>& last_output() const { return recent_; }

    // keeps commands and their normal output, but not error lines, out of the
    // log, which a card fit of thousands of sweeps would fill
    void set_quiet(bool quiet) { quiet_ = quiet; }

    std::string version() const { return version_; }
    bool exited() const { return exited_; }

    // called from the ngspice callbacks
    void output(const std::string& line);
    void controlled_exit(int status, bool quit);
    void data_point() { ++points_; }
    void new_plot(const std::string& name) { initialized_plot_ = name; }

private:
    Session() = default;
    void check(const std::string& what);
    std::string current_plot() const;

    bool initialized_ = false;
    bool exited_ = false;
    bool quiet_ = false;
    std::string version_;
    std::vector<std::string> errors_;
    std::vector<std::string> recent_;
    std::size_t points_ = 0;
    std::string initialized_plot_;
    std::filesystem::path log_file_;
    std::filesystem::path current_deck_;
};

bool is_error_line(const std::string& line);

}
