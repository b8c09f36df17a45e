#pragma once

#include <array>
#include <cstddef>
#include <string>
#include <vector>

namespace uvt {

// lower edges of the check-set error bins, as fractions; the last bin has no upper edge
constexpr std::array<double, 7> error_bin_edges = {0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.5};
constexpr std::size_t error_bin_count = error_bin_edges.size();

// "0 to 1", "1 to 2", ... and "50 and over", in %
std::vector<std::string> error_bin_labels();

// Counts the relative errors in each bin. A bin holds its lower edge, so an
// error on an edge counts in the bin above it. A negative or non-finite error
// fails, with SOURCE and its place in the list in the message.
std::array<std::size_t, error_bin_count> count_in_bins(const std::vector<double>& errors, const std::string& source);

}
