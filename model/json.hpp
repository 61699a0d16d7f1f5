// Minimal JSON reader
#pragma once

#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace pll {

class JsonError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

class Json {
public:
    enum class Kind { null, boolean, number, string, array, object };

    Kind kind = Kind::null;
    bool flag = false;
    double number = 0.0;
    std::string text;
    std::vector<Json> items;
    std::map<std::string, Json> members;

    static Json parse(const std::string& source);

    bool has(const std::string& key) const;
    const Json& at(const std::string& key, const std::string& where) const;
    double as_number(const std::string& where) const;
    const std::string& as_string(const std::string& where) const;
    std::vector<double> as_numbers(const std::string& where) const;
    std::vector<std::vector<double>> as_matrix(const std::string& where) const;
};

}  // namespace pll
