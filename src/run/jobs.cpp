#include "run/jobs.h"
#include "error.h"
#include "kit/kit.h"
#include "run/pool.h"
#include "run/worker.h"

#include <iostream>

namespace fs = std::filesystem;

namespace uvt {

namespace {

// one word for a POSIX shell, quoted only when it must be
std::string shell_word(const std::string& text)
{
    const std::string plain = "abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789_-./=:,+@%";
    if (!text.empty() && text.find_first_not_of(plain) == std::string::npos)
        return text;
    std::string quoted = "'";
    for (char c : text)
        quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

std::string command_line(const std::vector<std::string>& words)
{
    std::string line;
    for (const auto& word : words)
        line += (line.empty() ? "" : " ") + shell_word(word);
    return line;
}

}

int print_job_list(const JobListOptions& options)
{
    if (!options.stage.empty() && options.stage != "extract" && options.stage != "fit")
        throw InputError("unknown stage '" + options.stage + "' (stages: extract, fit)");

    // kits by name as run --kit all takes them, a kit file by its absolute path
    std::vector<std::pair<std::string, Kit>> kits;
    if (options.kit == "all") {
        for (const auto& name : known_kits())
            kits.push_back({name, load_kit(name)});
        if (kits.empty())
            throw InputError("there is no kit file in " + kits_folder().string());
    } else {
        Kit kit = load_kit(options.kit);
        bool file = options.kit.size() > 5 && options.kit.substr(options.kit.size() - 5) == ".toml";
        kits.push_back({file ? fs::absolute(options.kit).lexically_normal().string() : options.kit, kit});
    }

    const std::string program = fs::read_symlink("/proc/self/exe").string();
    const std::string stem = options.kit == "all" ? std::string("all") : kits.front().second.name;
    const fs::path out =
        fs::absolute(options.out.empty() ? fs::path("runs") / (stem + "-jobs-" + project_commit()) : options.out)
            .lexically_normal();
    const fs::path cache = fs::absolute(options.cache.empty() ? default_cache() : options.cache).lexically_normal();
    std::vector<std::string> extract, fit;
    for (const auto& [argument, kit] : kits) {
        for (const auto& corner : kit.chosen_corners(options.corners)) {
            const std::string folder = (out / (kit.name + "-" + corner)).string();
            std::vector<std::string> words = {program, "extract", "--kit", argument, "--corner", corner,
                                              "--out", folder, "--cache", cache.string()};
            if (!options.ratio.empty()) {
                words.push_back("--ratio");
                words.push_back(options.ratio);
            }
            extract.push_back(command_line(words));
            fit.push_back(command_line({program, "fit", "--run", folder}));
        }
    }

    if (options.stage != "fit") {
        for (const auto& line : extract)
            std::cout << line << "\n";
    }
    if (options.stage != "extract") {
        for (const auto& line : fit)
            std::cout << line << "\n";
    }
    std::cout << std::flush;
    return 0;
}

}
