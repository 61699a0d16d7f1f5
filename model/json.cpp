// Minimal JSON reader

#include "json.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>

namespace pll {

namespace {

class Parser {
public:
    explicit Parser(const std::string& source) : source_(source) {}

    Json document() {
        Json value = parse_value(0);
        skip_space();
        if (position_ != source_.size()) fail("text after the end of the document");
        return value;
    }

private:
    const std::string& source_;
    size_t position_ = 0;

    [[noreturn]] void fail(const std::string& what) const {
        size_t line = 1, column = 1;
        for (size_t i = 0; i < position_ && i < source_.size(); ++i) {
            if (source_[i] == '\n') {
                ++line;
                column = 1;
            } else {
                ++column;
            }
        }
        throw JsonError("JSON line " + std::to_string(line) + " column " + std::to_string(column) + ": " + what);
    }

    void skip_space() {
        while (position_ < source_.size() && std::isspace(static_cast<unsigned char>(source_[position_]))) ++position_;
    }

    char peek() {
        skip_space();
        if (position_ >= source_.size()) fail("unexpected end of the document");
        return source_[position_];
    }

    void expect(char wanted) {
        if (peek() != wanted) fail(std::string("expected '") + wanted + "'");
        ++position_;
    }

    void literal(const char* word) {
        for (const char* c = word; *c; ++c) {
            if (position_ >= source_.size() || source_[position_] != *c) fail(std::string("expected ") + word);
            ++position_;
        }
    }

    Json parse_value(int depth) {
        if (depth > 64) fail("nesting too deep");
        Json value;
        char c = peek();
        if (c == '{') {
            value.kind = Json::Kind::object;
            ++position_;
            if (peek() == '}') {
                ++position_;
                return value;
            }
            while (true) {
                if (peek() != '"') fail("expected a member name");
                std::string key = parse_string();
                if (value.members.count(key)) fail("member \"" + key + "\" appears twice");
                expect(':');
                value.members[key] = parse_value(depth + 1);
                if (peek() == ',') {
                    ++position_;
                    continue;
                }
                expect('}');
                return value;
            }
        }
        if (c == '[') {
            value.kind = Json::Kind::array;
            ++position_;
            if (peek() == ']') {
                ++position_;
                return value;
            }
            while (true) {
                value.items.push_back(parse_value(depth + 1));
                if (peek() == ',') {
                    ++position_;
                    continue;
                }
                expect(']');
                return value;
            }
        }
        if (c == '"') {
            value.kind = Json::Kind::string;
            value.text = parse_string();
            return value;
        }
        if (c == 't') {
            literal("true");
            value.kind = Json::Kind::boolean;
            value.flag = true;
            return value;
        }
        if (c == 'f') {
            literal("false");
            value.kind = Json::Kind::boolean;
            return value;
        }
        if (c == 'n') {
            literal("null");
            return value;
        }
        value.kind = Json::Kind::number;
        value.number = parse_number();
        return value;
    }

    std::string parse_string() {
        expect('"');
        std::string out;
        while (true) {
            if (position_ >= source_.size()) fail("unterminated string");
            char c = source_[position_++];
            if (c == '"') return out;
            if (static_cast<unsigned char>(c) < 0x20) fail("control character in a string");
            if (c != '\\') {
                out += c;
                continue;
            }
            if (position_ >= source_.size()) fail("unterminated escape");
            char e = source_[position_++];
            switch (e) {
                case '"': out += '"'; break;
                case '\\': out += '\\'; break;
                case '/': out += '/'; break;
                case 'b': out += '\b'; break;
                case 'f': out += '\f'; break;
                case 'n': out += '\n'; break;
                case 'r': out += '\r'; break;
                case 't': out += '\t'; break;
                case 'u': {
                    unsigned code = 0;
                    for (int i = 0; i < 4; ++i, ++position_) {
                        if (position_ >= source_.size() || !std::isxdigit(static_cast<unsigned char>(source_[position_])))
                            fail("bad \\u escape");
                        char h = static_cast<char>(std::tolower(static_cast<unsigned char>(source_[position_])));
                        code = code * 16 + static_cast<unsigned>(h <= '9' ? h - '0' : h - 'a' + 10);
                    }
                    // keep ASCII and replace the rest, which the parameter file never holds
                    out += code < 0x80 ? static_cast<char>(code) : '?';
                    break;
                }
                default: fail("unknown escape");
            }
        }
    }

    double parse_number() {
        size_t start = position_;
        if (position_ < source_.size() && source_[position_] == '-') ++position_;
        auto digits = [&]() {
            size_t first = position_;
            while (position_ < source_.size() && std::isdigit(static_cast<unsigned char>(source_[position_]))) ++position_;
            return position_ > first;
        };
        if (!digits()) fail("expected a value");
        if (position_ < source_.size() && source_[position_] == '.') {
            ++position_;
            if (!digits()) fail("expected digits after the decimal point");
        }
        if (position_ < source_.size() && (source_[position_] == 'e' || source_[position_] == 'E')) {
            ++position_;
            if (position_ < source_.size() && (source_[position_] == '+' || source_[position_] == '-')) ++position_;
            if (!digits()) fail("expected digits in the exponent");
        }
        double value = std::strtod(source_.substr(start, position_ - start).c_str(), nullptr);
        if (!std::isfinite(value)) fail("number out of range");
        return value;
    }
};

}  // namespace

Json Json::parse(const std::string& source) { return Parser(source).document(); }

bool Json::has(const std::string& key) const { return kind == Kind::object && members.count(key) > 0; }

const Json& Json::at(const std::string& key, const std::string& where) const {
    if (kind != Kind::object) throw JsonError(where + " is not an object");
    auto found = members.find(key);
    if (found == members.end()) throw JsonError(where + "." + key + " is missing");
    return found->second;
}

double Json::as_number(const std::string& where) const {
    if (kind != Kind::number) throw JsonError(where + " is not a number");
    return number;
}

const std::string& Json::as_string(const std::string& where) const {
    if (kind != Kind::string) throw JsonError(where + " is not a string");
    return text;
}

std::vector<double> Json::as_numbers(const std::string& where) const {
    if (kind != Kind::array) throw JsonError(where + " is not a list");
    std::vector<double> values;
    for (size_t i = 0; i < items.size(); ++i) values.push_back(items[i].as_number(where + "[" + std::to_string(i) + "]"));
    return values;
}

std::vector<std::vector<double>> Json::as_matrix(const std::string& where) const {
    if (kind != Kind::array) throw JsonError(where + " is not a list of lists");
    std::vector<std::vector<double>> rows;
    for (size_t i = 0; i < items.size(); ++i) rows.push_back(items[i].as_numbers(where + "[" + std::to_string(i) + "]"));
    return rows;
}

}  // namespace pll
