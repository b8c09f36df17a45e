#include "error.h"
#include "report/report.h"
#include "run/bench.h"
#include "run/commands.h"
#include "run/jobs.h"
#include "run/merge.h"
#include "run/pool.h"
#include "run/standalone_deck.h"
#include "run/worker.h"
#include "signals.h"
#include "spice/session.h"

#include <CLI/CLI.hpp>

#include <iostream>

int main(int argc, char** argv)
{
    CLI::App app{"uvt-kitcheck: MOS threshold voltage on the open kits, measured with ngspice"};
    app.require_subcommand(1);

    std::string command_line;
    for (int k = 0; k < argc; ++k)
        command_line += (k ? " " : "") + std::string(argv[k]);

    app.add_subcommand("kits", "list kits, classes, corners and each corner's Liberty header");

    // run and extract take the same options
    uvt::RunOptions run_options, extract_options;
    run_options.command_line = command_line;
    extract_options.command_line = command_line;
    extract_options.extract = true;
    auto* run = app.add_subcommand("run", "the whole flow for a kit, one worker process per corner");
    auto* extract = app.add_subcommand("extract", "every stage up to the findings, without fitting a card");
    for (auto [command, options] : {std::pair{run, &run_options}, std::pair{extract, &extract_options}}) {
        command->add_option("--kit", options->kit, "kit name, kit file or all")->required();
        command->add_option("--corner", options->corners, "corner; repeat for more (default: all)");
        command->add_option("--jobs", options->jobs, "worker processes at once (default: the CPUs this process may use)")
            ->check(CLI::PositiveNumber);
        command->add_option("--out", options->out, "run folder (default: runs/KIT-CORNER-COMMIT-NNN)");
        command->add_option("--ratio", options->ratio, "current ratio n of the two-current method")
            ->check(CLI::Range(1.5, 100.0));
        auto* cache_option = command->add_option("--cache", options->cache, "cache folder (default: build/cache)");
        command->add_flag("--no-cache", options->no_cache, "run every analysis and store nothing")
            ->excludes(cache_option);
    }

    uvt::FitOptions fit_options;
    fit_options.command_line = command_line;
    auto* fit = app.add_subcommand("fit", "the level-3 cards of a run folder made by extract");
    fit->add_option("--run", fit_options.run, "run folder of extract")->required();
    fit->add_option("--jobs", fit_options.jobs, "worker processes at once (default: the CPUs this process may use)")
        ->check(CLI::PositiveNumber);
    fit->add_option("--cache", fit_options.cache, "cache folder (default: the cache of the extract run)");

    uvt::JobListOptions job_options;
    auto* jobs = app.add_subcommand("jobs", "one command line per kit, corner and stage, for GNU parallel or a batch array");
    jobs->add_option("--kit", job_options.kit, "kit name, kit file or all")->required();
    jobs->add_option("--corner", job_options.corners, "corner; repeat for more (default: all)");
    jobs->add_option("--out", job_options.out,
                    "folder that holds the run folder of each kit and corner (default: runs/KIT-jobs-COMMIT)");
    jobs->add_option("--cache", job_options.cache, "cache folder that every job shares (default: build/cache)");
    jobs->add_option("--ratio", job_options.ratio, "current ratio n of the two-current method")
        ->check(CLI::Range(1.5, 100.0));
    jobs->add_option("--stage", job_options.stage, "extract or fit (default: both, the extract lines first)")
        ->check(CLI::IsMember({"extract", "fit"}));

    std::string worker_kit;
    uvt::WorkerOptions worker_options;
    bool worker_no_cards = false;
    pid_t parent = 0;
    auto* worker = app.add_subcommand("worker", "one kit and corner in this process (started by run, extract and fit)");
    worker->add_option("--kit", worker_kit)->required();
    worker->add_option("--corner", worker_options.corner)->required();
    worker->add_option("--folder", worker_options.folder)->required();
    worker->add_option("--ratio", worker_options.ratio)->check(CLI::Range(1.5, 100.0));
    worker->add_option("--cache", worker_options.cache);
    worker->add_option("--parent", parent)->check(CLI::PositiveNumber);
    worker->add_flag("--no-cards", worker_no_cards);
    worker->add_option("--refit", worker_options.run_results);
    worker->group("");

    std::string bench_name, bench_kit = "sky130";
    double bench_ratio = 4;
    auto* bench = app.add_subcommand("bench", "a stage as a signoff bench, from the SIGNOFF_* variables");
    bench->add_option("name", bench_name, "bench: threshold")->required();
    bench->add_option("--kit", bench_kit, "kit name or kit file");
    bench->add_option("--ratio", bench_ratio)->check(CLI::Range(1.5, 100.0));

    std::string report_run, report_out, report_name = "two_current";
    std::vector<std::string> report_merge;
    auto* report = app.add_subcommand("report", "a reStructuredText report of a run folder");
    report->add_option("--run", report_run, "run folder")->required();
    report->add_option("--merge", report_merge, "run folders of jobs, merged into the run folder before the report");
    report->add_option("--report", report_name, "two_current, methods, findings, cards or kits (default: two_current)")
        ->check(CLI::IsMember({"two_current", "methods", "findings", "cards", "kits"}));
    report->add_option("--out", report_out, "report file (default: standard output)");

    uvt::DeckOptions deck_options;
    auto* deck = app.add_subcommand("deck", "a stand-alone ngspice deck of one device and analysis");
    deck->add_option("--kit", deck_options.kit, "kit name or kit file")->required();
    deck->add_option("--corner", deck_options.corner, "corner")->required();
    deck->add_option("--class", deck_options.device_class, "device class")->required();
    deck->add_option("--geometry", deck_options.geometry, "W/L in the size unit of the kit file")->required();
    deck->add_option("--analysis", deck_options.analysis,
                     "diode_transfer, diode, diode_sweep, transfer_lin, transfer_dibl, body, output or capacitance")
        ->required();
    auto* deck_temperature = deck->add_option("--temperature", deck_options.temperature,
                                              "the corner's Liberty temperature or 25 (default: the Liberty temperature)");
    deck->add_option("--run", deck_options.run, "run folder whose results.csv gives the bias of diode, diode_sweep and output");
    deck->add_option("--out", deck_options.out, "folder of the deck (default: KIT_CORNER_CLASS_WW_LL_ANALYSIS_TC)");

    std::string cache_folder;
    auto* cache = app.add_subcommand("cache", "the result cache");
    auto* cache_check = cache->add_subcommand("check", "list every file of a cache folder that is not a whole entry");
    cache->require_subcommand(1);
    cache_check->add_option("--cache", cache_folder, "cache folder (default: build/cache)");

    std::string cards_run;
    auto* cards = app.add_subcommand("cards", "the level-3 cards of a run folder");
    auto* cards_check = cards->add_subcommand("check", "measure every card again in a fresh session and write the card libraries");
    cards->require_subcommand(1);
    cards_check->add_option("--run", cards_run, "run folder")->required();
    cards_check->add_option("--parent", parent)->check(CLI::PositiveNumber)->group("");

    // command-line errors exit 2 like every other bad input
    try {
        app.parse(argc, argv);
    } catch (const CLI::ParseError& error) {
        int status = app.exit(error);
        return status == 0 ? 0 : 2;
    }

    try {
        if (app.got_subcommand("kits"))
            return uvt::list_kits();
        if (app.got_subcommand(run))
            return uvt::run_kit(run_options);
        if (app.got_subcommand(deck)) {
            deck_options.temperature_given = deck_temperature->count() > 0;
            return uvt::write_deck(deck_options);
        }
        if (app.got_subcommand(extract))
            return uvt::run_kit(extract_options);
        if (app.got_subcommand(fit))
            return uvt::fit_run(fit_options);
        if (app.got_subcommand(jobs))
            return uvt::print_job_list(job_options);
        if (app.got_subcommand(report) && !report_merge.empty()) {
            int status = uvt::merge_run_folders({report_merge.begin(), report_merge.end()}, report_run, command_line);
            if (status != 0)
                return status;
            return uvt::write_report(report_run, report_name, report_out);
        }

        // the workers and the card check of run among them
        uvt::remove_temporary_file_on_signal();
        if (parent > 0)
            uvt::follow_parent(parent);

        if (app.got_subcommand(worker)) {
            if (worker_no_cards)
                worker_options.cards = uvt::CardClasses::none;
            return uvt::run_worker_process(worker_kit, worker_options);
        }
        if (app.got_subcommand(bench))
            return uvt::run_bench(bench_name, bench_kit, bench_ratio);
        if (app.got_subcommand(report))
            return uvt::write_report(report_run, report_name, report_out);
        if (app.got_subcommand(cards))
            return uvt::check_card_folder(cards_run);
        if (app.got_subcommand(cache))
            return uvt::check_cache_folder(cache_folder.empty() ? uvt::default_cache() : std::filesystem::path(cache_folder));
    } catch (const std::exception& error) {
        std::cerr << "uvt-kitcheck: " << error.what() << std::endl;
        return uvt::Session::instance().exited() ? 3 : 2;
    }
    return 2;
}
