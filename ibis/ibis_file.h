// The IBIS file of the Culvo pins, assembled from the runs of its three corners
#pragma once

#include <string>
#include <vector>

#include "ibis_runs.h"

namespace culvo {

// runs in the order of ibis_corners(); command is the one that rebuilds the file
std::string ibis_file_text(const std::vector<CornerRuns> &runs, const std::string &command);

// Times of the waveform tables of one edge: from just before the first pad movement to just
// after the last, over every corner and fixture given
std::vector<double> edge_table_times(const std::vector<const Edge50 *> &edges);

}  // namespace culvo
