#include "report/error_bins.h"
#include "error.h"
#include "text.h"

#include <algorithm>
#include <cmath>

namespace uvt {

std::vector<std::string> error_bin_labels()
{
    std::vector<std::string> labels;
    for (std::size_t k = 0; k < error_bin_count; ++k) {
        std::string lower = significant(error_bin_edges[k] * 100, 6);
        labels.push_back(k + 1 < error_bin_count ? lower + " to " + significant(error_bin_edges[k + 1] * 100, 6)
                                                 : lower + " and over");
    }
    return labels;
}

std::array<std::size_t, error_bin_count> count_in_bins(const std::vector<double>& errors, const std::string& source)
{
    std::array<std::size_t, error_bin_count> counts{};
    for (std::size_t k = 0; k < errors.size(); ++k) {
        double error = errors[k];
        if (!std::isfinite(error) || error < 0)
            throw InputError(source + ": error " + std::to_string(k + 1) + " of " + std::to_string(errors.size()) +
                             " is " + significant(error, 6) + ", not a finite number of zero or more");
        auto above = std::upper_bound(error_bin_edges.begin(), error_bin_edges.end(), error);
        ++counts[static_cast<std::size_t>(above - error_bin_edges.begin()) - 1];
    }
    return counts;
}

}
