#include "spice/session.h"
#include "error.h"
#include "text.h"

#include <ngspice/sharedspice.h>

#include <algorithm>
#include <cctype>
#include <fstream>

namespace fs = std::filesystem;

namespace uvt {

namespace {

std::ofstream log_stream;

int on_char(char* text, int, void*)
{
    Session::instance().output(text ? text : "");
    return 0;
}

int on_status(char*, int, void*)
{
    return 0;
}

int on_exit(int status, NG_BOOL, NG_BOOL quit, int, void*)
{
    Session::instance().controlled_exit(status, quit);
    return 0;
}

int on_data(pvecvaluesall, int, int, void*)
{
    Session::instance().data_point();
    return 0;
}

int on_init_data(pvecinfoall info, int, void*)
{
    Session::instance().new_plot(info && info->type ? info->type : "");
    return 0;
}

int on_thread(NG_BOOL, int, void*)
{
    return 0;
}

}

bool is_error_line(const std::string& raw)
{
    std::string line = lower(raw);
    if (line.rfind("stdout ", 0) == 0)
        line = line.substr(7);
    else if (line.rfind("stderr ", 0) == 0)
        line = line.substr(7);

    // gmin and source stepping recover on their own; a final failure still prints an error line
    if (line.find("stepping failed") != std::string::npos)
        return false;

    // a singular matrix at the first step is what starts gmin stepping, as PSP's inner gate node of a
    // diode-connected ihp-sg13g2 pfet gives it; an analysis that does not recover prints its own error
    if (line.rfind("warning: singular matrix", 0) == 0)
        return false;

    static const char* patterns[] = {
        "error", "could not", "couldn't", "cannot", "can't", "not found", "no such", "failed", "unknown",
        "undefined", "unrecognized", "interrupted", "aborted", "singular matrix", "timestep too small",
        "no simulations run", "fatal",
    };
    for (const char* pattern : patterns) {
        if (line.find(pattern) != std::string::npos)
            return true;
    }
    return false;
}

Session& Session::instance()
{
    static Session session;
    return session;
}

void Session::output(const std::string& line)
{
    bool error = is_error_line(line);
    if (log_stream.is_open() && (!quiet_ || error))
        log_stream << line << '\n';
    recent_.push_back(line);
    if (error)
        errors_.push_back(line);
}

void Session::controlled_exit(int status, bool quit)
{
    exited_ = true;
    errors_.push_back(std::string("ngspice asked for ") + (quit ? "a quit" : "an exit after an error") +
                      " with status " + std::to_string(status));
}

void Session::check(const std::string& what)
{
    if (exited_ && errors_.empty())
        errors_.push_back("ngspice has exited");
    if (errors_.empty())
        return;
    std::string message = what + " failed:";
    for (const auto& line : errors_)
        message += "\n  " + line;
    errors_.clear();
    throw SimulationError(message);
}

void Session::initialize(const fs::path& log_file)
{
    if (initialized_)
        throw SimulationError("the ngspice session of this process is already initialized");
    log_file_ = log_file;
    log_stream.open(log_file);
    if (!log_stream)
        throw InputError("cannot write the ngspice log " + log_file.string());

    int status = ngSpice_Init(on_char, on_status, on_exit, on_data, on_init_data, on_thread, nullptr);
    initialized_ = true;
    if (status != 0)
        errors_.push_back("ngSpice_Init returned " + std::to_string(status));
    check("ngSpice_Init");

    command("version -s");
    for (const auto& line : recent_) {
        std::string text = line;
        auto at = text.find("ngspice-");
        if (at != std::string::npos) {
            version_ = text.substr(at);
            while (!version_.empty() && std::isspace(static_cast<unsigned char>(version_.back())))
                version_.pop_back();
            break;
        }
    }
    if (version_.find("ngspice-45") == std::string::npos)
        throw SimulationError("libngspice reports '" + version_ + "', not ngspice-45");
    command("set num_threads=1");
}

void Session::command(const std::string& line)
{
    if (!initialized_)
        throw SimulationError("ngspice command before ngSpice_Init: " + line);
    if (exited_)
        throw SimulationError("ngspice has exited; the worker must restart: " + line);
    if (log_stream.is_open() && !quiet_)
        log_stream << "> " << line << '\n';
    recent_.clear();
    std::string copy = line;
    int status = ngSpice_Command(copy.data());
    if (status != 0)
        errors_.push_back("ngSpice_Command returned " + std::to_string(status));
    check("'" + line + "'");
}

void Session::load(const fs::path& deck)
{
    if (!fs::is_regular_file(deck))
        throw InputError("the deck " + deck.string() + " does not exist");
    current_deck_.clear();
    command("source " + deck.string());
    current_deck_ = deck;
    if (current_plot().empty())
        throw SimulationError("no circuit was loaded from " + deck.string());
}

std::string Session::current_plot() const
{
    const char* name = ngSpice_CurPlot();
    return name ? name : "";
}

std::map<std::string, std::vector<double>> Session::analysis(const std::string& line, std::size_t expected_length,
                                                             const std::vector<std::string>& vectors)
{
    std::string before = current_plot();
    points_ = 0;
    initialized_plot_.clear();
    command(line);

    std::string plot = current_plot();
    if (plot.empty() || plot == before)
        throw SimulationError("'" + line + "' made no new plot (the current plot is still " + before + ")");
    if (initialized_plot_ != plot)
        throw SimulationError("'" + line + "' announced plot '" + initialized_plot_ + "' but left '" + plot +
                              "' current");
    if (points_ != expected_length)
        throw SimulationError("'" + line + "' delivered " + std::to_string(points_) + " points, not " +
                              std::to_string(expected_length));

    std::map<std::string, std::vector<double>> result;
    for (const auto& name : vectors) {
        // imag(NAME) and real(NAME) read one part of a complex vector, as wrdata writes them
        std::string vector = name;
        int part = -1;
        for (int k = 0; k < 2; ++k) {
            const std::string open = k == 0 ? "real(" : "imag(";
            if (name.size() > open.size() + 1 && name.rfind(open, 0) == 0 && name.back() == ')') {
                vector = name.substr(open.size(), name.size() - open.size() - 1);
                part = k;
            }
        }

        // unqualified names resolve in the current plot, which was just checked to be the new one
        pvector_info info = ngGet_Vec_Info(vector.data());
        if (!info)
            throw SimulationError("'" + line + "' gave no vector " + vector + " in plot " + plot);
        if (static_cast<std::size_t>(info->v_length) != expected_length)
            throw SimulationError("'" + line + "' gave vector " + vector + " of length " +
                                  std::to_string(info->v_length) + ", not " + std::to_string(expected_length));
        auto& values = result[name];
        if (part < 0) {
            if (!info->v_realdata)
                throw SimulationError("'" + line + "' gave vector " + name + " without real data");
            values.assign(info->v_realdata, info->v_realdata + info->v_length);
            continue;
        }
        if (!info->v_compdata)
            throw SimulationError("'" + line + "' gave vector " + vector + " without complex data, so " + name +
                                  " cannot be read");
        for (int k = 0; k < info->v_length; ++k)
            values.push_back(part == 0 ? info->v_compdata[k].cx_real : info->v_compdata[k].cx_imag);
    }

    // drop every plot once its vectors are read, because each analysis of a
    // large circuit slows as the old plots pile up
    command("destroy all");
    return result;
}

}
