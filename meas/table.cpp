#include "table.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <istream>

namespace rtmeas {

namespace {

constexpr const char* blanks = " \t\r\v\f";

std::vector<std::string_view> split_fields(std::string_view line)
{
    std::vector<std::string_view> fields;
    std::size_t position = line.find_first_not_of(blanks);
    while (position != std::string_view::npos) {
        std::size_t end = line.find_first_of(blanks, position);
        if (end == std::string_view::npos)
            end = line.size();
        fields.push_back(line.substr(position, end - position));
        position = line.find_first_not_of(blanks, end);
    }
    return fields;
}

std::string lowercase(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

[[noreturn]] void fail_input(const std::string& file, int line, const std::string& message)
{
    throw Error(Failure::input, location(file, line) + ": " + message);
}

}  // namespace

Error::Error(Failure failure, const std::string& message)
    : std::runtime_error(message), failure_(failure)
{
}

std::string location(const std::string& file, int line)
{
    return file + ":" + std::to_string(line);
}

std::string format_number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

std::optional<double> parse_number(std::string_view text)
{
    if (text.size() > 1 && text.front() == '+' && text[1] != '-')
        text.remove_prefix(1);

    const char* first = text.data();
    const char* last = first + text.size();
    double value = 0.0;
    auto [end, error] = std::from_chars(first, last, value);
    if (end != last || text.empty())
        return std::nullopt;

    // libstdc++ reports underflow as out of range as well; strtod tells it from overflow
    if (error == std::errc::result_out_of_range)
        value = std::strtod(std::string(text).c_str(), nullptr);
    else if (error != std::errc())
        return std::nullopt;

    if (!std::isfinite(value))
        return std::nullopt;
    return value;
}

std::size_t Table::find(const std::string& name) const
{
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return i;

    // SPICE names are case-insensitive and ngspice writes them in lower case
    const std::string wanted = lowercase(name);
    for (std::size_t i = 0; i < names.size(); ++i)
        if (lowercase(names[i]) == wanted)
            return i;

    std::string known;
    const std::size_t shown = std::min<std::size_t>(names.size(), 12);
    for (std::size_t i = 0; i < shown; ++i)
        known += (i ? ", " : "") + names[i];
    if (shown < names.size())
        known += ", ...";
    fail_input(file, header_line, "no signal '" + name + "' in the header (" + known + ")");
}

Table parse_table(std::istream& in, const std::string& file)
{
    Table table;
    table.file = file;

    std::string text;
    int line = 0;
    int blank_header = 0;
    bool comments = false;

    // HEADER
    while (std::getline(in, text)) {
        ++line;
        auto fields = split_fields(text);
        if (blank_header) {
            if (!fields.empty())
                fail_input(file, blank_header, "header line is blank, expected signal names");
            continue;
        }
        if (!fields.empty() && fields.front().front() == '#') {
            comments = true;
            continue;
        }
        if (fields.empty()) {
            blank_header = line;
            continue;
        }

        bool numeric = true;
        for (auto field : fields)
            numeric = numeric && parse_number(field).has_value();
        if (numeric)
            fail_input(file, line,
                       "header line holds numbers, not signal names (write the file with 'set wr_vecnames')");

        for (auto field : fields)
            table.names.emplace_back(field);
        table.header_line = line;
        break;
    }
    if (table.names.empty()) {
        if (comments)
            fail_input(file, line, "no header line after the comments");
        fail_input(file, 1, "file is empty");
    }

    // ROWS
    const std::size_t width = table.names.size();
    table.columns.resize(width);
    while (std::getline(in, text)) {
        ++line;
        auto fields = split_fields(text);
        if (fields.empty())
            continue;
        if (fields.size() != width)
            fail_input(file, line,
                       "row has " + std::to_string(fields.size()) + " fields, the header names "
                           + std::to_string(width));
        for (std::size_t i = 0; i < width; ++i) {
            auto value = parse_number(fields[i]);
            if (!value)
                fail_input(file, line,
                           "field " + std::to_string(i + 1) + " ('" + std::string(fields[i])
                               + "') is not a finite number");
            table.columns[i].push_back(*value);
        }
        table.lines.push_back(line);
    }
    if (in.bad())
        fail_input(file, line, "read error");
    if (table.lines.empty())
        fail_input(file, table.header_line, "no data rows after the header");

    return table;
}

Table read_table(const std::string& path)
{
    std::error_code error;
    if (!std::filesystem::exists(path, error))
        throw Error(Failure::input, path + ": no such file");
    if (std::filesystem::is_directory(path, error))
        throw Error(Failure::input, path + ": is a directory, not a file");

    std::ifstream in(path);
    if (!in)
        throw Error(Failure::input, path + ": cannot be opened for reading");
    return parse_table(in, path);
}

Signal signal(const Table& table, const std::string& name)
{
    const std::size_t column = table.find(name);
    const auto& time = table.columns.front();
    for (std::size_t i = 1; i < time.size(); ++i)
        if (time[i] < time[i - 1])
            fail_input(table.file, table.lines[i],
                       "scale '" + table.names.front() + "' steps back from " + format_number(time[i - 1])
                           + " to " + format_number(time[i]) + " (more than one sweep in the file?)");

    return Signal{table.file, table.names[column], time, table.columns[column]};
}

}  // namespace rtmeas
