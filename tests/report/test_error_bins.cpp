#include "input_error.h"
#include "report/error_bins.h"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>
#include <vector>

using namespace uvt;

using Counts = std::array<std::size_t, error_bin_count>;

TEST(ErrorBins, LabelsInPercent)
{
    EXPECT_EQ(error_bin_labels(), (std::vector<std::string>{"0 to 1", "1 to 2", "2 to 5", "5 to 10", "10 to 20",
                                                            "20 to 50", "50 and over"}));
}

// three points below 1%, one in each bin up to 50%, and two at or over 50%
TEST(ErrorBins, HandCount)
{
    const std::vector<double> errors = {0.005, 0.3, 0, 0.015, 2.0, 0.03, 0.07, 0.009, 0.15, 0.8};
    EXPECT_EQ(count_in_bins(errors, "hand points"), (Counts{3, 1, 1, 1, 1, 1, 2}));
    EXPECT_EQ(count_in_bins({}, "no points"), (Counts{0, 0, 0, 0, 0, 0, 0}));
}

// An error on an edge counts in the bin above the edge, and the next double
// below the edge in the bin below it.
TEST(ErrorBins, EdgeCountsInTheBinAbove)
{
    for (std::size_t k = 1; k < error_bin_count; ++k) {
        Counts on_edge{}, below_edge{};
        on_edge[k] = 1;
        below_edge[k - 1] = 1;
        EXPECT_EQ(count_in_bins({error_bin_edges[k]}, "an edge"), on_edge) << "edge " << error_bin_edges[k];
        EXPECT_EQ(count_in_bins({std::nextafter(error_bin_edges[k], 0.0)}, "below an edge"), below_edge)
            << "below edge " << error_bin_edges[k];
    }
    EXPECT_EQ(count_in_bins({0.0}, "zero"), (Counts{1, 0, 0, 0, 0, 0, 0}));
}

TEST(ErrorBins, NegativeErrorFails)
{
    const auto message = input_error_of([] { count_in_bins({0.1, -1e-12}, "card_checks.csv, nmos"); },
                                        "a negative error");
    EXPECT_EQ(message.rfind("card_checks.csv, nmos: error 2 of 2 is -1e-12", 0), 0u) << message;
}

TEST(ErrorBins, NonFiniteErrorFails)
{
    for (double error : {std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity()}) {
        const auto message = input_error_of([&] { count_in_bins({error, 0.01}, "points"); }, "a non-finite error");
        EXPECT_EQ(message.rfind("points: error 1 of 2 is ", 0), 0u) << message;
        EXPECT_NE(message.find("not a finite number of zero or more"), std::string::npos) << message;
    }
}
