#include "common/kit_transistors.hpp"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <functional>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "common/ngspice.hpp"

namespace fs = std::filesystem;

namespace orgalow {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// Physical lines joined into logical ones. Comment lines inside a continuation are dropped.
struct Logical {
    std::string text;
    std::vector<std::string> physical;
};

std::vector<Logical> logical_lines(const std::string& text) {
    std::vector<Logical> lines;
    std::istringstream in(text);
    std::string line;
    bool open = false;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        bool comment = !line.empty() && line[0] == '*';
        if (open && !line.empty() && line[0] == '+') {
            lines.back().text += " " + line.substr(1);
            lines.back().physical.push_back(line);
            continue;
        }
        if (open && comment) {
            lines.back().physical.push_back(line);
            continue;
        }
        lines.push_back({line, {line}});
        open = !comment && !line.empty();
    }
    return lines;
}

// The part of a netlist line before its $ comment, and the comment
std::pair<std::string, std::string> split_comment(const std::string& line) {
    std::size_t at = line.find(" $");
    if (at == std::string::npos) at = line.find("\t$");
    if (at == std::string::npos) return {line, ""};
    return {line.substr(0, at), line.substr(at)};
}

// Words, with a braced or quoted expression and an = sign each kept as one word
std::vector<std::string> words(const std::string& text) {
    std::vector<std::string> out;
    std::string word;
    int depth = 0;
    char quote = 0;
    auto flush = [&]() {
        if (!word.empty()) out.push_back(word);
        word.clear();
    };
    for (char c : text) {
        if (quote) {
            word += c;
            if (c == quote) quote = 0;
        } else if (c == '{') {
            ++depth;
            word += c;
        } else if (c == '}') {
            --depth;
            word += c;
        } else if (depth > 0) {
            word += c;
        } else if (c == '\'') {
            quote = c;
            word += c;
        } else if (c == '=') {
            flush();
            out.push_back("=");
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            flush();
        } else {
            word += c;
        }
    }
    flush();
    if (depth != 0 || quote) throw std::runtime_error("unbalanced expression in: " + text);
    return out;
}

// An expression without its braces or quotes
std::string bare(const std::string& value) {
    if (value.size() >= 2 && ((value.front() == '{' && value.back() == '}') || (value.front() == '\'' && value.back() == '\'')))
        return value.substr(1, value.size() - 2);
    return value;
}

// Leading plain words (nodes and names), then name = value pairs
struct Split {
    std::vector<std::string> plain;
    std::vector<std::pair<std::string, std::string>> pairs;
    bool ok = true;
};

Split split(const std::vector<std::string>& list, std::size_t from) {
    Split s;
    std::size_t i = from;
    while (i < list.size() && list[i] != "=" && !(i + 1 < list.size() && list[i + 1] == "=")) s.plain.push_back(list[i++]);
    while (i < list.size()) {
        if (i + 2 >= list.size() || list[i] == "=" || list[i + 1] != "=" || list[i + 2] == "=") {
            s.ok = false;
            return s;
        }
        s.pairs.emplace_back(lower(list[i]), list[i + 2]);
        i += 3;
    }
    return s;
}

const std::regex identifier(R"([A-Za-z_][A-Za-z0-9_]*)");

// Names that an expression uses as variables, not as functions
std::vector<std::string> variables(const std::string& expression) {
    std::vector<std::string> found;
    for (auto it = std::sregex_iterator(expression.begin(), expression.end(), identifier); it != std::sregex_iterator(); ++it) {
        std::size_t end = it->position() + it->length();
        std::size_t start = it->position();
        if (start > 0 && (std::isdigit(static_cast<unsigned char>(expression[start - 1])) || expression[start - 1] == '.'))
            continue;  // an exponent or a suffix, as in 1E-8 or 2.5u
        std::size_t next = expression.find_first_not_of(' ', end);
        if (next != std::string::npos && expression[next] == '(') continue;
        found.push_back(lower(it->str()));
    }
    return found;
}

}  // namespace

KitTransistors::KitTransistors(const std::string& models_text) {
    std::string name;
    Type type;
    bool valid = false;
    int devices = 0;
    for (const Logical& line : logical_lines(models_text)) {
        if (line.text.empty() || line.text[0] == '*') continue;
        std::string head = split_comment(line.text).first;
        std::vector<std::string> list = words(head);
        if (list.empty()) continue;
        std::string first = lower(list[0]);
        if (first == ".subckt") {
            Split s = split(list, 1);
            name.clear();
            if (!s.ok || s.plain.size() != 5) continue;
            name = lower(s.plain[0]);
            type = Type{};
            valid = true;
            devices = 0;
            for (auto& [key, value] : s.pairs) {
                type.defaults[key] = bare(value);
                type.order.push_back(key);
            }
        } else if (name.empty()) {
            continue;
        } else if (first == ".ends") {
            if (valid && devices == 1 && !type.bins.empty()) types_[name] = type;
            name.clear();
        } else if (first == ".param") {
            Split s = split(list, 1);
            if (!s.ok || !s.plain.empty()) valid = false;
            for (auto& [key, value] : s.pairs) {
                type.defaults[key] = bare(value);
                type.order.push_back(key);
            }
        } else if (first[0] == 'm') {
            Split s = split(list, 0);
            ++devices;
            if (!s.ok || s.plain.size() != 6) {
                valid = false;
                continue;
            }
            type.model = lower(s.plain[5]);
            for (auto& [key, value] : s.pairs) type.device.push_back({key, bare(value)});
        } else if (first == ".model") {
            if (list.size() < 3) {
                valid = false;
                continue;
            }
            std::string bin = lower(list[1]);
            std::size_t dot = bin.rfind('.');
            if (dot == std::string::npos || bin.substr(0, dot) != type.model) {
                valid = false;
                continue;
            }
            // The sheet resistance is the one bin value that follows the instance (its nf and w).
            std::string text = head;
            std::regex sheet(R"(\brsh\s*=\s*\{\s*swx_nrds\s*\})", std::regex::icase);
            bool moved = std::regex_search(text, sheet);
            text = std::regex_replace(text, sheet, "rsh = 1");
            for (auto it = text.begin(); it != text.end();) {
                auto open = std::find(it, text.end(), '{');
                if (open == text.end()) break;
                auto close = std::find(open, text.end(), '}');
                for (const std::string& used : variables(std::string(open + 1, close)))
                    if (type.defaults.count(used)) valid = false;
                it = close;
            }
            if (!moved) valid = false;
            std::size_t at = text.find(list[1]);
            type.bins.push_back(text.substr(0, at) + name + "__shared" + bin.substr(dot) + text.substr(at + list[1].size()));
        }
    }
    // a mismatch draw must be taken once for each instance, as the subcircuit takes it
    for (auto it = types_.begin(); it != types_.end();) {
        Type& t = it->second;
        std::map<std::string, int> uses;
        std::function<void(const std::string&)> count = [&](const std::string& expression) {
            for (const std::string& used : variables(expression))
                if (t.defaults.count(used)) {
                    ++uses[used];
                    count(t.defaults[used]);
                }
        };
        for (const Assignment& a : t.device) count(a.value);
        count(t.defaults.count("swx_nrds") ? "swx_nrds" : "");
        bool once = true;
        for (auto& [param, times] : uses)
            if (times > 1 && lower(t.defaults[param]).find("agauss") != std::string::npos) once = false;
        bool has_drain = false, has_source = false;
        for (const Assignment& a : t.device) {
            has_drain |= a.name == "nrd";
            has_source |= a.name == "nrs";
        }
        if (!once || !has_drain || !has_source || !t.defaults.count("swx_nrds")) it = types_.erase(it);
        else ++it;
    }
}

bool KitTransistors::rewrite(const std::string& line, std::string& out) {
    if (line.empty() || std::tolower(static_cast<unsigned char>(line[0])) != 'x') return false;
    auto [head, comment] = split_comment(line);
    std::vector<std::string> list = words(head);
    Split s = split(list, 1);
    if (!s.ok || s.plain.size() != 5) return false;
    std::string kind = lower(s.plain[4]);
    auto found = types_.find(kind);
    if (found == types_.end()) return false;
    if (frozen_ && !used_.count(kind)) return false;
    const Type& type = found->second;

    // instance values stand as written, in the scope of the line; defaults are the kit's
    std::map<std::string, std::string> given;
    std::string multiplier;
    for (auto& [key, value] : s.pairs) {
        if (key == "m") multiplier = bare(value);
        else if (type.defaults.count(key)) given[key] = bare(value);
        else return false;
    }
    std::function<std::string(const std::string&, int)> expand = [&](const std::string& expression, int depth) {
        if (depth > 20) throw std::runtime_error("kit transistor " + kind + ": parameters refer to each other");
        std::string result;
        std::size_t last = 0;
        for (auto it = std::sregex_iterator(expression.begin(), expression.end(), identifier); it != std::sregex_iterator(); ++it) {
            std::string word = lower(it->str());
            std::size_t start = it->position(), end = start + it->length();
            bool number = start > 0 && (std::isdigit(static_cast<unsigned char>(expression[start - 1])) || expression[start - 1] == '.');
            std::size_t next = expression.find_first_not_of(' ', end);
            bool call = next != std::string::npos && expression[next] == '(';
            if (number || call || !type.defaults.count(word)) continue;
            result += expression.substr(last, start - last);
            auto instance = given.find(word);
            result += "(" + (instance != given.end() ? instance->second : expand(type.defaults.at(word), depth + 1)) + ")";
            last = end;
        }
        return result + expression.substr(last);
    };

    std::ostringstream line_out;
    line_out << "M" << list[0];
    for (int node = 0; node < 4; ++node) line_out << " " << s.plain[node];
    line_out << " " << kind << "__shared";
    std::string sheet = expand("swx_nrds", 0);
    for (const Assignment& a : type.device) {
        std::string value = expand(a.value, 0);
        if (a.name == "nrd" || a.name == "nrs") value = "(" + value + ")*(" + sheet + ")";
        line_out << " " << a.name << "={" << value << "}";
    }
    if (!multiplier.empty()) line_out << " m={" << multiplier << "}";
    out = line_out.str() + comment;
    used_.insert(kind);
    ++instances_;
    return true;
}

std::string KitTransistors::share(const std::string& text, bool title) {
    std::ostringstream out;
    std::string body = text;
    if (title) {
        std::size_t end = text.find('\n');
        out << text.substr(0, end == std::string::npos ? text.size() : end + 1);
        body = end == std::string::npos ? "" : text.substr(end + 1);
    }
    for (const Logical& line : logical_lines(body)) {
        std::string rewritten;
        if (!line.text.empty() && line.text[0] != '*' && rewrite(line.text, rewritten)) {
            out << rewritten << "\n";
            continue;
        }
        for (const std::string& physical : line.physical) out << physical << "\n";
    }
    return out.str();
}

std::string KitTransistors::models() const {
    std::ostringstream out;
    out << "* kit transistor bins shared by every instance, written by the bench from the corner's models_fet.spice\n";
    for (const std::string& kind : used_)
        for (const std::string& bin : types_.at(kind).bins) out << bin << "\n";
    return out.str();
}

std::string SharedFiles::copy(const std::string& source) const {
    auto found = copies.find(fs::path(source).lexically_normal().string());
    return found == copies.end() ? source : found->second;
}

SharedFiles share_kit_transistors(const std::string& header, const std::string& netlist,
                                  const std::vector<std::string>& sources, const std::string& folder) {
    SharedFiles files;
    files.header = header;
    files.netlist = netlist;
    std::smatch match;
    std::string header_text = read_text(header);
    static const std::regex models_file(R"re(\.include\s+"?([^"\s]*models_fet\.spice)"?)re", std::regex::icase);
    if (!std::regex_search(header_text, match, models_file)) return files;

    KitTransistors kit(read_text(match[1].str()));
    std::string shared = folder + "/shared";
    fs::create_directories(shared);
    files.netlist = shared + "/cells.spice";
    write_text(files.netlist, kit.share(read_text(netlist)));
    for (const std::string& source : sources) {
        fs::path path(source);
        std::string copy = shared + "/" + path.parent_path().filename().string() + "_" + path.filename().string();
        write_text(copy, kit.share(read_text(source), path.extension() == ".sp"));
        files.copies[path.lexically_normal().string()] = copy;
    }
    kit.freeze();
    write_text(shared + "/models.spice", kit.models());
    files.header = shared + "/header.spice";
    write_text(files.header, ".include \"" + fs::absolute(header).string() + "\"\n.include \"" +
                                 fs::absolute(shared + "/models.spice").string() + "\"\n");
    files.instances = kit.instances();
    files.types = kit.types();
    return files;
}

}  // namespace orgalow
