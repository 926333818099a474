// Plain number tables written by the benches' decks.
#include "jcmeas.hpp"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace jc {

std::vector<std::vector<double>> read_number_table(const std::string& path, std::size_t columns) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("table " + path + ": cannot open");

    std::vector<std::vector<double>> rows;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const std::size_t hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream fields(line);
        std::vector<double> row;
        std::string token;
        while (fields >> token) {
            char* end = nullptr;
            const double value = std::strtod(token.c_str(), &end);
            if (end != token.c_str() + token.size() || !std::isfinite(value))
                throw std::runtime_error("table " + path + " line " + std::to_string(number) + ": cannot parse '" +
                                         token + "'");
            row.push_back(value);
        }
        if (row.empty()) continue;
        if (row.size() != columns)
            throw std::runtime_error("table " + path + " line " + std::to_string(number) + ": " +
                                     std::to_string(row.size()) + " fields, expected " + std::to_string(columns));
        rows.push_back(row);
    }
    if (file.bad()) throw std::runtime_error("table " + path + ": read error");
    if (rows.empty()) throw std::runtime_error("table " + path + ": no data rows");
    return rows;
}

int whole_number(double value, const std::string& what) {
    if (value != std::floor(value) || std::abs(value) > 1e6)
        throw std::runtime_error(what + " " + std::to_string(value) + " is not an integer");
    return static_cast<int>(value);
}

}  // namespace jc
