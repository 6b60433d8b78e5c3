#pragma once

#include <optional>
#include <string>
#include <vector>

namespace rtmeas {

extern const char* const bench_usage;

// Runs words when they name a noise, band-law or tuning command and returns its exit status.
std::optional<int> run_bench_command(const std::vector<std::string>& words);

}  // namespace rtmeas
