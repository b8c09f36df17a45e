#pragma once

#include "spice/session.h"

#include <cstdlib>
#include <filesystem>
#include <string>

#include <unistd.h>

// A folder of this test process under the temporary folder, emptied on first
// use, and the process's one ngspice session initialised in it with HOME
// there, as a worker initialises its own.
inline std::filesystem::path process_folder(const std::string& prefix)
{
    static const std::filesystem::path path = [&] {
        std::filesystem::path made = std::filesystem::temp_directory_path() / (prefix + std::to_string(::getpid()));
        std::filesystem::remove_all(made);
        std::filesystem::create_directories(made);
        return made;
    }();
    return path;
}

inline uvt::Session& process_session(const std::filesystem::path& folder)
{
    static bool ready = false;
    auto& instance = uvt::Session::instance();
    if (!ready) {
        std::filesystem::current_path(folder);
        ::setenv("HOME", folder.c_str(), 1);
        instance.initialize(folder / "ngspice.log");
        ready = true;
    }
    return instance;
}
