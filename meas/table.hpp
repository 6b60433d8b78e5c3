#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <string_view>
#include <vector>

namespace rtmeas {

enum class Failure {
    input,        // unreadable file, unknown signal, malformed table
    measurement,  // too few edges or rows in the window
};

class Error : public std::runtime_error {
public:
    Error(Failure failure, const std::string& message);
    Failure failure() const { return failure_; }

private:
    Failure failure_;
};

std::string location(const std::string& file, int line);
std::string format_number(double value);
std::optional<double> parse_number(std::string_view text);

struct Table {
    std::string file;
    int header_line = 0;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;
    std::vector<int> lines;  // source line of each row

    std::size_t rows() const { return lines.size(); }
    std::size_t find(const std::string& name) const;
};

Table parse_table(std::istream& in, const std::string& file);
Table read_table(const std::string& path);

struct Signal {
    std::string file;
    std::string name;
    std::vector<double> time;
    std::vector<double> value;
};

Signal signal(const Table& table, const std::string& name);

}  // namespace rtmeas
