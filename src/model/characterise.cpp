#include "model/characterise.hpp"

#include <algorithm>
#include <chrono>
#include <condition_variable>
#include <future>
#include <map>
#include <mutex>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <tuple>
#include <stdexcept>
#include <sys/resource.h>

#include "common/ngspice.hpp"
#include "measure/eye.hpp"
#include "measure/waveform.hpp"
#include "model/ctle.hpp"

namespace fs = std::filesystem;

namespace orgalow::model {

namespace {

constexpr double ns = 1e-9, ps = 1e-12;
constexpr double fine = 1e-12;  // grid of the stored responses

// A table of numbers under a line of names, in any row order (dc sweeps run their scale
// backwards between outer steps, and an op gives one row).
Table read_table(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    Table table;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;) tokens.push_back(word);
        if (tokens.empty()) continue;
        if (table.names.empty()) {
            table.names = tokens;
            table.columns.assign(tokens.size(), {});
            continue;
        }
        if (tokens.size() != table.names.size())
            throw std::runtime_error(path + ":" + std::to_string(number) + ": a short row");
        for (std::size_t i = 0; i < tokens.size(); ++i) {
            char* end = nullptr;
            double value = std::strtod(tokens[i].c_str(), &end);
            if (end == tokens[i].c_str() || *end != '\0' || !std::isfinite(value))
                throw std::runtime_error(path + ":" + std::to_string(number) + ": '" + tokens[i] + "' is no number");
            table.columns[i].push_back(value);
        }
    }
    if (table.rows() == 0) throw std::runtime_error(path + ": no data");
    return table;
}

double child_seconds() {
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

// Runs the characterisation decks. start() launches a deck in the background with the .param
// lines known at that moment, at most four at once, and run() waits for it (or runs it then)
// and reports it in the order of the calls.
class Runner {
public:
    Runner(const Setup& setup, std::string params) : setup_(setup), params(std::move(params)) {}
    ~Runner() {
        for (auto& job : jobs_)
            if (job.second.done.valid()) job.second.done.wait();
    }

    void start(const std::string& name, const std::string& extra = "") {
        if (jobs_.count(name)) throw std::runtime_error(name + ".sp started twice");
        std::string folder = setup_.work + "/" + name;
        fs::create_directories(folder);
        std::string root = fs::absolute(setup_.root).string();
        std::ostringstream text;
        text << "* written by orgalow_model for " << name << ".sp at " << setup_.corner << "\n"
             << ".include \"" << setup_.header << "\"\n"
             << ".include \"" << setup_.netlist << "\"\n"
             << ".include \"" << root << "/channel/channel.spice\"\n"
             << ".include \"" << setup_.shared.copy(root + "/benches/lane/dram.spice") << "\"\n"
             << params << extra;
        write_text(folder + "/setup.spice", text.str());
        std::string deck = read_text(setup_.shared.copy(root + "/benches/model/" + name + ".sp"));
        Job& job = jobs_[name];
        job.extra = extra;
        bool judge_only = setup_.judge_only;
        job.done = std::async(std::launch::async, [this, folder, name, deck, judge_only]() {
            if (judge_only) return Outcome{true, 0};
            Slot slot(*this);
            auto begin = std::chrono::steady_clock::now();
            std::string log;
            bool ok = run_ngspice(folder, name, deck, &log);
            return Outcome{ok, std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count()};
        });
    }

    std::string run(const std::string& name, const std::string& extra = "") {
        if (!jobs_.count(name)) start(name, extra);
        Job& job = jobs_.at(name);
        if (!job.done.valid()) throw std::runtime_error(name + ".sp was taken twice");
        if (job.extra != extra) throw std::runtime_error(name + ".sp was started with other parameters");
        Outcome outcome = job.done.get();
        std::string folder = setup_.work + "/" + name;
        std::printf("run %-16s at %s: %6.1f s on the clock\n", name.c_str(), setup_.corner.c_str(), outcome.wall);
        std::fflush(stdout);
        if (!outcome.ok)
            throw std::runtime_error(name + ".sp failed at " + setup_.corner + ", see " + folder + "/" + name + ".log");
        return folder;
    }

    // CPU time of every deck that has finished, from the process's reaped children
    double seconds() const { return child_seconds() - start_seconds_; }

private:
    struct Outcome {
        bool ok;
        double wall;
    };
    struct Job {
        std::string extra;
        std::future<Outcome> done;
    };
    struct Slot {
        explicit Slot(Runner& runner) : runner_(runner) {
            std::unique_lock<std::mutex> lock(runner_.mutex_);
            runner_.free_.wait(lock, [&] { return runner_.running_ < parallel_runs; });
            ++runner_.running_;
        }
        ~Slot() {
            std::lock_guard<std::mutex> lock(runner_.mutex_);
            --runner_.running_;
            runner_.free_.notify_one();
        }
        Runner& runner_;
    };
    static constexpr int parallel_runs = 4;

    const Setup& setup_;
    double start_seconds_ = child_seconds();
    std::map<std::string, Job> jobs_;
    std::mutex mutex_;
    std::condition_variable free_;
    int running_ = 0;

public:
    std::string params;  // .param lines for every deck started after they are set
};

std::string param_line(const std::string& name, double value) {
    char text[96];
    std::snprintf(text, sizeof text, ".param %s=%.10g\n", name.c_str(), value);
    return text;
}

// Interpolated value of y against an increasing x.
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (x.size() < 2) throw std::runtime_error("interpolate: fewer than two points");
    if (at <= x.front()) return y.front() + (y[1] - y.front()) * (at - x.front()) / (x[1] - x.front());
    auto upper = std::upper_bound(x.begin(), x.end(), at);
    std::size_t high = std::min<std::size_t>(upper - x.begin(), x.size() - 1), low = high - 1;
    return y[low] + (y[high] - y[low]) * (at - x[low]) / (x[high] - x[low]);
}

// The voltage where f changes sign, scanning the grid and interpolating between the two points.
template <class F>
double root_on_grid(const std::vector<double>& volts, F f, const std::string& what) {
    double previous = f(0);
    for (std::size_t k = 1; k < volts.size(); ++k) {
        double now = f(k);
        if ((previous < 0) != (now < 0)) return volts[k - 1] + (volts[k] - volts[k - 1]) * previous / (previous - now);
        previous = now;
    }
    throw std::runtime_error(what + ": no crossing inside the swept voltages");
}

double first_crossing(const Waveform& wave, double level, Edge edge, double from, double to, const std::string& what) {
    auto times = crossings(wave, level, edge, from, to);
    if (times.empty()) throw std::runtime_error(what + ": no crossing found");
    return times.front();
}

// --- bench DRAM side

DramLegs dram_legs(Runner& runner) {
    std::string folder = runner.run("dram_legs");
    Table table = read_table(folder + "/dram_legs.txt");
    DramLegs legs;
    legs.down_exact = table.column("pd_legs").front();
    legs.up_exact = table.column("pu_legs").front();
    legs.down = static_cast<int>(std::lround(legs.down_exact));
    legs.up = static_cast<int>(std::lround(legs.up_exact));
    if (legs.down < 1 || legs.down > 200 || legs.up < 1 || legs.up > 200)
        throw std::runtime_error("dram_legs: " + std::to_string(legs.down_exact) + " and " + std::to_string(legs.up_exact) +
                                 " legs lie outside 1 to 200");
    return legs;
}

// --- driver tables and ZQ replicas

void driver_tables(Runner& runner, Parameters& p) {
    std::string folder = runner.run("lvstl_dc");
    Table table = read_table(folder + "/lvstl_dc.txt");
    const auto& volts = table.columns[0];
    const auto& code = table.column("code");
    const auto& down = table.column("idown");
    const auto& up = table.column("iup");
    p.driver.down.assign(64, {});
    p.driver.up.assign(64, {});
    for (std::size_t row = 0; row < table.rows(); ++row) {
        int k = static_cast<int>(std::lround(code[row]));
        if (k < 0 || k > 63) throw std::runtime_error("lvstl_dc: code " + std::to_string(k) + " out of range");
        if (k == 0) p.driver.volts.push_back(volts[row]);
        p.driver.down[k].push_back(down[row]);
        p.driver.up[k].push_back(up[row]);
    }
    for (int k = 0; k < 64; ++k)
        if (p.driver.down[k].size() != p.driver.volts.size() || p.driver.down[k].empty())
            throw std::runtime_error("lvstl_dc: code " + std::to_string(k) + " has a short sweep");

    // two units in the table, five in the driver and the ODT
    double third = p.vddq / 3, sixth = p.vddq / 6;
    for (int k = 0; k < 64; ++k) {
        p.pd_ohm[k] = third / (2.5 * p.driver.down_current(k, third));
        p.pu_ohm[k] = (p.vddq - third) / (2.5 * p.driver.up_current(k, third));
        p.odt_ohm[k] = sixth / (2.5 * p.driver.down_current(k, sixth));
        p.zq_pad_volts[k] = root_on_grid(
            p.driver.volts, [&](std::size_t i) { return p.driver.down[k][i] - (p.vddq - p.driver.volts[i]) / 240.0; },
            "first ZQ replica at code " + std::to_string(k));
    }
    if (p.pd_code < 0) {
        p.pd_code = 0;
        for (int k = 1; k < 64; ++k)
            if (std::abs(p.pd_ohm[k] - 48) < std::abs(p.pd_ohm[p.pd_code] - 48)) p.pd_code = k;
    }
    if (p.pu_code < 0) {
        p.pu_code = 0;
        for (int k = 1; k < 64; ++k)
            if (std::abs(p.pu_ohm[k] - 96) < std::abs(p.pu_ohm[p.pu_code] - 96)) p.pu_code = k;
    }
}

// 20 % to 80 % of a step that settles between `from` and `to`.
double transition(const Waveform& wave, double from, double to, double low, double high, Edge edge, const std::string& what) {
    double a = low + 0.2 * (high - low), b = low + 0.8 * (high - low);
    return std::abs(first_crossing(wave, b, edge, from, to, what) - first_crossing(wave, a, edge, from, to, what));
}

void driver_edges(Runner& runner, Parameters& p) {
    std::string folder = runner.run("lvstl_edges");
    Table table = read_wrdata(folder + "/lvstl_edges.txt");
    Waveform din = waveform(table, "v(din)"), pad = waveform(table, "v(dq)"), far = waveform(table, "v(fdq)");
    double pad_low = pad.at(0.95 * ns), pad_high = pad.at(3.95 * ns);
    double far_low = far.at(0.95 * ns), far_high = far.at(3.95 * ns);
    if (!(pad_high - pad_low > 0.1 && far_high - far_low > 0.1)) throw std::runtime_error("lvstl_edges: no swing");
    p.edge_rise_pad = transition(pad, 1 * ns, 3.9 * ns, pad_low, pad_high, Edge::rising, "lvstl_edges pad rise");
    p.edge_fall_pad = transition(pad, 4 * ns, 6.9 * ns, pad_low, pad_high, Edge::falling, "lvstl_edges pad fall");
    p.edge_rise_far = transition(far, 1 * ns, 3.9 * ns, far_low, far_high, Edge::rising, "lvstl_edges far rise");
    p.edge_fall_far = transition(far, 4 * ns, 6.9 * ns, far_low, far_high, Edge::falling, "lvstl_edges far fall");
    double half = p.vdd / 2, far_mid = (far_low + far_high) / 2;
    p.edge_delay_rise = first_crossing(far, far_mid, Edge::rising, 1 * ns, 3.9 * ns, "lvstl_edges") -
                        first_crossing(din, half, Edge::rising, 0.9 * ns, 3.9 * ns, "lvstl_edges din");
    p.edge_delay_fall = first_crossing(far, far_mid, Edge::falling, 4 * ns, 6.9 * ns, "lvstl_edges") -
                        first_crossing(din, half, Edge::falling, 3.9 * ns, 6.9 * ns, "lvstl_edges din");
}

// --- channel responses

// The response on the fine grid from `start`, less what the earlier responses already give.
template <class Earlier>
std::vector<double> window(const Waveform& wave, double start, double length, Earlier earlier) {
    std::vector<double> head(static_cast<std::size_t>(std::lround(length / fine)));
    for (std::size_t k = 0; k < head.size(); ++k) {
        double t = start + k * fine;
        head[k] = wave.at(t) - earlier(t);
    }
    return head;
}

// Continues a response with one exponential fitted to the second half of its window. A
// response whose distance to the final value is tiny or changes sign there keeps no tail.
Response with_tail(std::vector<double> head, double final_value, const std::string& what) {
    Response r;
    r.step = fine;
    r.head = std::move(head);
    r.final_value = final_value;
    std::size_t n = r.head.size(), first = n / 2;
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    int count = 0;
    double sign = final_value - r.head[first] >= 0 ? 1 : -1;
    for (std::size_t k = first; k < n; k += 10) {
        double gap = sign * (final_value - r.head[k]);
        if (gap < 2e-5) return r;
        double x = k * fine, y = std::log(gap);
        sx += x, sy += y, sxx += x * x, sxy += x * y, ++count;
    }
    double slope = (count * sxy - sx * sy) / (count * sxx - sx * sx);
    if (!(slope < 0)) throw std::runtime_error(what + ": the tail does not settle towards its final value");
    r.tail_tau = -1 / slope;
    return r;
}

void channel(Runner& runner, Parameters& p) {
    std::string folder = runner.run("channel_steps");
    Table table = read_wrdata(folder + "/channel_steps.txt");
    Waveform dq = waveform(table, "v(dq)"), t = waveform(table, "v(dqs_t)"), c = waveform(table, "v(dqs_c)");
    p.low_level = dq.v.front();
    p.high_level = c.v.front();
    double swing = p.high_level - p.low_level;
    if (!(swing > 0.1)) throw std::runtime_error("channel_steps: no read swing at the pad");

    // DQ: rise at 1 ns, fall at 9 ns, aggressors at 17 and 23 ns
    p.dq_rise = with_tail(window(dq, 1 * ns, 8 * ns, [&](double) { return p.low_level; }), swing, "DQ rise");
    p.dq_fall = with_tail(window(dq, 9 * ns, 8 * ns, [&](double time) { return p.low_level + p.dq_rise.at(time - 1 * ns); }),
                          -swing, "DQ fall");
    auto dq_self = [&](double time) { return p.low_level + p.dq_rise.at(time - 1 * ns) + p.dq_fall.at(time - 9 * ns); };
    p.crosstalk_left.step = p.crosstalk_right.step = fine;
    p.crosstalk_left.head = window(dq, 17 * ns, 6 * ns, dq_self);
    p.crosstalk_right.head =
        window(dq, 23 * ns, 6 * ns, [&](double time) { return dq_self(time) + p.crosstalk_left.at(time - 17 * ns); });
    // crosstalk settles to nothing, so the last half nanosecond is tapered down to it
    for (auto* r : {&p.crosstalk_left, &p.crosstalk_right}) {
        std::size_t n = r->head.size(), taper = static_cast<std::size_t>(0.5 * ns / fine);
        for (std::size_t k = n - taper; k < n; ++k) r->head[k] *= double(n - k) / taper;
    }

    // strobe legs: DQS_t rises at 1 ns and falls at 9 ns; DQS_c falls at 1, rises at 9, lets go at 17
    p.strobe_true_rise = with_tail(window(t, 1 * ns, 8 * ns, [&](double) { return p.low_level; }), swing, "DQS_t rise");
    p.strobe_true_fall = with_tail(
        window(t, 9 * ns, 8 * ns, [&](double time) { return p.low_level + p.strobe_true_rise.at(time - 1 * ns); }), -swing,
        "DQS_t fall");
    p.strobe_comp_fall = with_tail(window(c, 1 * ns, 8 * ns, [&](double) { return p.high_level; }), -swing, "DQS_c fall");
    p.strobe_comp_rise = with_tail(
        window(c, 9 * ns, 8 * ns, [&](double time) { return p.high_level + p.strobe_comp_fall.at(time - 1 * ns); }), swing,
        "DQS_c rise");
    p.strobe_comp_release = with_tail(window(c, 17 * ns, 8 * ns,
                                             [&](double time) {
                                                 return p.high_level + p.strobe_comp_fall.at(time - 1 * ns) +
                                                        p.strobe_comp_rise.at(time - 9 * ns);
                                             }),
                                      -p.high_level, "DQS_c release");
}

// --- AF-CTLE

void ctle(Runner& runner, Parameters& p) {
    std::string folder = runner.run("ctle_ac");
    Table op = read_table(folder + "/ctle_op.txt");
    Table ac = read_table(folder + "/ctle_ac.txt");
    p.ctle = fit_ctle(ac.columns[0], ac.column("hre"), ac.column("him"));
    p.ctle.output_offset = op.column("offset_out").front();
}

void offsets(Runner& runner, Parameters& p) {
    std::string folder = runner.run("vos");
    Table table = read_wrdata(folder + "/vos.txt");
    Waveform dfe = waveform(table, "ddfe"), hold = waveform(table, "dhold");
    Waveform dfe_y = waveform(table, "v(dy)"), hold_y = waveform(table, "v(hy)");
    double half = p.vdd / 2;
    for (int code = 0; code < 4; ++code) {
        // codes 0 to 2 ramp over 100 ns from 2 ns on, 210 ns apart; code 3 over 180 ns
        double up_from = 2 * ns + code * 210 * ns, down_from = up_from + 105 * ns, span = 100 * ns;
        if (code == 3) up_from = 637 * ns, down_from = 822 * ns, span = 180 * ns;
        std::string where = "vos at vs code " + std::to_string(code);
        // the first y edge on each ramp; a ramp that leaves y untoggled fails the run
        double hold_up = hold.at(first_crossing(hold_y, half, Edge::rising, up_from, up_from + span, where + ", hold up"));
        double hold_down =
            hold.at(first_crossing(hold_y, half, Edge::falling, down_from, down_from + span, where + ", hold down"));
        p.vos_hold[code] = (hold_up - hold_down) / 2;
        p.centre_hold[code] = (hold_up + hold_down) / 2;

        // DQ runs at codes 0 to 2 only, and its input is held within their ramps at code 3
        if (code == 3) {
            p.vos_dfe[code] = p.centre_dfe[code] = std::nan("");
            continue;
        }
        double dfe_up = dfe.at(first_crossing(dfe_y, half, Edge::rising, up_from, up_from + span, where + ", DFE up"));
        double dfe_down = dfe.at(first_crossing(dfe_y, half, Edge::falling, down_from, down_from + span, where + ", DFE down"));
        p.vos_dfe[code] = (dfe_up - dfe_down) / 2;
        p.centre_dfe[code] = (dfe_up + dfe_down) / 2;
    }
}

void feedback(Runner& runner, Parameters& p) {
    std::string folder = runner.run("fbdelay");
    Table off_table = read_wrdata(folder + "/fbdelay_off.txt");
    Table on_table = read_wrdata(folder + "/fbdelay_on.txt");
    Waveform reference = waveform(off_table, "out"), on = waveform(on_table, "out"), y = waveform(on_table, "v(y)");
    const double period = 12 * ns, fall_at = 6.5 * ns;
    double step_sum = 0, time_sum = 0;
    for (int code = 0; code < 32; ++code) {
        double w = code * period;
        std::string where = "fbdelay at fd code " + std::to_string(code);
        if (y.at(w + 0.45 * ns) > p.vdd / 2) throw std::runtime_error(where + ": y is high before the step");
        Waveform offset;
        for (double t = w; t < w + period - 1e-15; t += 2 * ps) {
            offset.t.push_back(t);
            offset.v.push_back(on.at(t) - reference.at(t - w));
        }
        double rise_end = w + fall_at - 0.05 * ns, fall_end = w + period - 0.05 * ns;
        double before = offset.at(w + 0.45 * ns), middle = offset.at(rise_end), after = offset.at(fall_end);
        double cross_rise = first_crossing(on, 0, Edge::rising, w + 0.5 * ns, rise_end, where + ", output rise");
        double cross_fall = first_crossing(on, 0, Edge::falling, w + fall_at, fall_end, where + ", output fall");
        Edge first = middle < before ? Edge::falling : Edge::rising;
        Edge second = first == Edge::falling ? Edge::rising : Edge::falling;
        double mid_rise = first_crossing(offset, (before + middle) / 2, first, cross_rise, rise_end, where + ", offset step");
        double mid_fall = first_crossing(offset, (middle + after) / 2, second, cross_fall, fall_end, where + ", offset step");
        p.feedback_rise[code] = mid_rise - cross_rise;
        p.feedback_fall[code] = mid_fall - cross_fall;
        step_sum += std::abs(middle - before) + std::abs(after - middle);
        time_sum += transition(offset, cross_rise, rise_end, std::min(before, middle), std::max(before, middle), first,
                               where + ", offset step time");
    }
    p.offset_step = step_sum / 128;  // 64 steps of twice the offset
    p.offset_step_time = time_sum / 32 / 0.6 * 0.8;  // 20-80 % to 10-90 % of an erf step
}

// --- strobe path

void strobe(Runner& runner, Parameters& p) {
    std::string folder = runner.run("dqs_front");
    Table table = read_wrdata(folder + "/dqs_front.txt");
    Waveform pad = waveform(table, "strobe"), clk = waveform(table, "v(clk)"), clkb = waveform(table, "v(clkb)");
    double half = p.vdd / 2;
    // The switch-on from 0 V counts as no edge in strobe_edges, though it clocks the line, so
    // clk's rising edges pair with the pad's rises from the switch-on on and clkb's with the
    // pad's falls. The delay is longer than a UI, so edges must pair by count.
    auto edges = strobe_edges(pad, 0.05, 1.5 * ns, pad.stop());
    if (edges.size() != 11) throw std::runtime_error("dqs_front: " + std::to_string(edges.size()) + " strobe edges, not 11");
    auto clk_rises = crossings(clk, half, Edge::rising, 1.5 * ns, pad.stop());
    auto clkb_rises = crossings(clkb, half, Edge::rising, 1.5 * ns, pad.stop());
    if (clk_rises.size() != 6 || clkb_rises.size() != 6)
        throw std::runtime_error("dqs_front: the line gave " + std::to_string(clk_rises.size()) + " and " +
                                 std::to_string(clkb_rises.size()) + " clock edges, not 6 each");
    std::vector<double> rise, fall;
    for (std::size_t i = 0; i < edges.size(); ++i) {
        bool rising = pad.at(edges[i] + 100 * ps) > 0;
        if (rising != (i % 2 == 1)) throw std::runtime_error("dqs_front: strobe edges out of order");
        double clock = rising ? clk_rises[(i + 1) / 2] : clkb_rises[i / 2];
        if (!(clock > edges[i])) throw std::runtime_error("dqs_front: a clock edge before its strobe edge");
        // the preamble's edges are left out, the data part's delays are the steady ones
        if (i >= 3) (rising ? rise : fall).push_back(clock - edges[i]);
    }
    if (rise.size() < 3 || fall.size() < 3) throw std::runtime_error("dqs_front: too few steady edges");
    auto mean = [](const std::vector<double>& v) { double s = 0; for (double x : v) s += x; return s / v.size(); };
    p.front_rise = mean(rise);
    p.front_fall = mean(fall);
    p.front_spread = 0;
    for (double x : rise) p.front_spread = std::max(p.front_spread, std::abs(x - p.front_rise));
    for (double x : fall) p.front_spread = std::max(p.front_spread, std::abs(x - p.front_fall));

    folder = runner.run("dqs_line");
    Table line = read_table(folder + "/dqs_line.txt");
    const auto& code = line.columns[0];
    const auto& rise_line = line.column("rise");
    const auto& fall_line = line.column("fall");
    const auto& found = line.column("found");
    if (line.rows() != 128) throw std::runtime_error("dqs_line: " + std::to_string(line.rows()) + " codes, not 128");
    for (std::size_t k = 0; k < 128; ++k) {
        if (std::lround(code[k]) != static_cast<long>(k) || found[k] < 0.5)
            throw std::runtime_error("dqs_line: no valid delay at code " + std::to_string(k));
        p.strobe_rise[k] = p.front_rise + rise_line[k] - rise_line[0];
        p.strobe_fall[k] = p.front_fall + fall_line[k] - fall_line[0];
    }
}

// --- sampler

std::vector<double> clock_edges(const Waveform& clk, double half) { return crossings(clk, half, Edge::rising, clk.start(), clk.stop()); }

void sampler(Runner& runner, Parameters& p) {
    std::string folder = runner.run("sampler_offset");
    Table table = read_wrdata(folder + "/sampler_offset.txt");
    Waveform input = waveform(table, "v(vid)"), clk = waveform(table, "v(clk)"), q = waveform(table, "v(q)");
    double half = p.vdd / 2;
    auto edges = clock_edges(clk, half);
    if (edges.size() < 49) throw std::runtime_error("sampler_offset: too few clock edges");
    double up = NAN, down = NAN;
    for (std::size_t n = 2; n + 1 < edges.size() && n <= 49; ++n) {
        bool one = q.at(edges[n] + 1.1 * ns) > half;
        double v = input.at(edges[n]);
        if (n <= 25 && one && std::isnan(up)) up = v - 0.25e-3;
        if (n > 25 && !one && std::isnan(down)) down = v + 0.25e-3;
    }
    if (std::isnan(up) || std::isnan(down)) throw std::runtime_error("sampler_offset: the decision never turned within +-6 mV");
    p.sampler_offset = (up + down) / 2;
    p.sampler_hysteresis = up - down;

    folder = runner.run("sampler_aperture", param_line("sampler_vos", p.sampler_offset));
    double turn[2];
    const char* files[2] = {"sampler_late.txt", "sampler_early.txt"};
    for (int run = 0; run < 2; ++run) {
        Table t = read_wrdata(folder + "/" + files[run]);
        Waveform in = waveform(t, "v(vid)"), ck = waveform(t, "v(clk)"), out = waveform(t, "v(q)");
        auto e = clock_edges(ck, half);
        double previous_time = NAN;
        bool previous = true;
        turn[run] = NAN;
        for (std::size_t n = 1; n + 1 < e.size(); ++n) {
            double low = in.at(e[n] - 0.5 * ns), high = in.at(e[n] + 0.5 * ns);
            auto step = crossings(in, (low + high) / 2, Edge::rising, e[n] - 0.3 * ns, e[n] + 0.3 * ns);
            if (step.empty()) continue;
            double when = step.front() - e[n];
            bool one = out.at(e[n] + 1.1 * ns) > half;
            if (!one && previous && !std::isnan(previous_time)) {
                turn[run] = (when + previous_time) / 2;
                break;
            }
            previous = one;
            previous_time = when;
        }
        if (std::isnan(turn[run])) throw std::runtime_error(std::string("sampler_aperture: no turn in ") + files[run]);
    }
    p.aperture = turn[0] - turn[1];
    p.aperture_middle = (turn[0] + turn[1]) / 2;
    if (!(p.aperture > 0)) throw std::runtime_error("sampler_aperture: the 90 % point comes before the 10 % point");
}

void reference(Runner& runner, Parameters& p) {
    std::string folder = runner.run("vref");
    Table table = read_table(folder + "/vref.txt");
    const auto& level = table.column("v(vref)");
    if (level.size() != 64) throw std::runtime_error("vref: " + std::to_string(level.size()) + " codes, not 64");
    for (int k = 0; k < 64; ++k) p.vref_volts[k] = level[k];
}

}  // namespace

double Response::at(double time) const {
    if (time < 0) return 0;
    double position = time / step;
    std::size_t k = static_cast<std::size_t>(position);
    if (k + 1 < head.size()) return head[k] + (head[k + 1] - head[k]) * (position - k);
    if (tail_tau <= 0) return final_value;
    double last = head.back();
    return final_value - (final_value - last) * std::exp(-(time - (head.size() - 1) * step) / tail_tau);
}

double DriverTables::down_current(int code, double at) const { return interpolate(volts, down.at(code), at); }
double DriverTables::up_current(int code, double at) const { return interpolate(volts, up.at(code), at); }

double Parameters::replica_volts(int pd, int pu) const {
    return root_on_grid(
        driver.volts, [&](std::size_t i) { return driver.down.at(pd)[i] - driver.up.at(pu)[i]; },
        "second ZQ replica at pd " + std::to_string(pd) + " and pu " + std::to_string(pu));
}

void share_transistors(Setup& setup) {
    std::string root = fs::absolute(setup.root).string();
    std::vector<std::string> sources = {root + "/benches/lane/dram.spice", root + "/benches/lane/clock.spice"};
    for (const auto& entry : fs::directory_iterator(root + "/benches/model"))
        if (entry.path().extension() == ".sp") sources.push_back(entry.path().string());
    std::sort(sources.begin(), sources.end());
    setup.shared = share_kit_transistors(setup.header, setup.netlist, sources, setup.work);
    setup.header = setup.shared.header;
    setup.netlist = setup.shared.netlist;
    std::printf("kit transistors: %d instances of %d types share one copy of their model bins\n", setup.shared.instances,
                setup.shared.types);
    std::fflush(stdout);
}

DramLegs characterise_dram_legs(const Setup& setup) {
    Runner runner(setup, "");
    DramLegs legs = dram_legs(runner);
    legs.seconds = runner.seconds();
    return legs;
}

Parameters characterise(const Setup& setup, const Termination& termination) {
    Parameters p;
    p.corner = setup.corner;
    const char* vdd = std::getenv("SIGNOFF_VDD");
    const char* vddq = std::getenv("SIGNOFF_VDDQ");
    if (vdd && vddq) {
        p.vdd = std::stod(vdd);
        p.vddq = std::stod(vddq);
    } else if (setup.corner == "ss") {
        p.vdd = 1.71, p.vddq = 1.14;
    } else if (setup.corner == "ff") {
        p.vdd = 1.89, p.vddq = 1.26;
    }
    p.pd_code = setup.pd_code;
    p.pu_code = setup.pu_code;
    p.dq_vs = setup.dq_vs;
    p.dqs_vs = setup.dqs_vs;

    Runner runner(setup, "");
    int pd_legs = setup.dram_pd_legs, pu_legs = setup.dram_pu_legs;
    if (pd_legs <= 0 || pu_legs <= 0) {
        DramLegs legs = dram_legs(runner);
        pd_legs = legs.down;
        pu_legs = legs.up;
    }
    runner.params = param_line("dram_pd_legs", pd_legs) + param_line("dram_pu_legs", pu_legs) +
                    param_line("dq_vs", setup.dq_vs) + param_line("dqs_vs", setup.dqs_vs);

    // decks that need no termination code start at once, the longest first
    for (const char* name : {"dqs_line", "vos", "lvstl_dc", "vref", "sampler_offset", "ctle_ac"}) runner.start(name);
    driver_tables(runner, p);
    reference(runner, p);
    if (termination) std::tie(p.pd_code, p.pu_code) = termination(p);
    if (p.pd_code < 0 || p.pd_code > 63 || p.pu_code < 0 || p.pu_code > 63)
        throw std::runtime_error("termination codes out of range");
    runner.params += param_line("pd_code", p.pd_code) + param_line("pu_code", p.pu_code);
    for (const char* name : {"fbdelay", "channel_steps", "dqs_front", "lvstl_edges"}) runner.start(name);
    driver_edges(runner, p);
    ctle(runner, p);
    sampler(runner, p);
    offsets(runner, p);
    channel(runner, p);
    strobe(runner, p);
    feedback(runner, p);
    p.seconds = runner.seconds();
    return p;
}

AfCheckRun run_af_check(const Setup& setup, const Parameters& p, const std::vector<bool>& bits, double first_edge,
                        double ui, double vref_volts, int fd, int vs) {
    Setup own = setup;
    own.judge_only = false;
    Runner runner(own, "");
    if (setup.dram_pd_legs <= 0 || setup.dram_pu_legs <= 0) throw std::runtime_error("af_check: the DRAM legs are not set");
    runner.params = param_line("dram_pd_legs", setup.dram_pd_legs) + param_line("dram_pu_legs", setup.dram_pu_legs) +
                    param_line("dq_vs", vs) + param_line("dqs_vs", p.dqs_vs) + param_line("pd_code", p.pd_code) +
                    param_line("pu_code", p.pu_code) + param_line("vref_volts", vref_volts) + param_line("fd_code", fd);

    // gate sources of the DRAM's DQ stage, 50 ps edges, low before and after the bits
    std::ostringstream up, down;
    char point[64];
    up << "Vpudq pudqs 0 pwl(0 0";
    down << "Vpddq pddqs 0 pwl(0 {vdd}";
    bool level = false;
    for (std::size_t k = 0; k <= bits.size(); ++k) {
        bool next = k < bits.size() && bits[k];
        if (next == level) continue;
        double t = first_edge + k * ui;
        std::snprintf(point, sizeof point, "\n+ %.6gn %s %.6gn %s", t * 1e9, next ? "0" : "{vdd}", (t + 50e-12) * 1e9,
                      next ? "{vdd}" : "0");
        up << point;
        std::snprintf(point, sizeof point, "\n+ %.6gn %s %.6gn %s", t * 1e9, next ? "{vdd}" : "0", (t + 50e-12) * 1e9,
                      next ? "0" : "{vdd}");
        down << point;
        level = next;
    }
    up << ")\n";
    down << ")\n";
    double stop = first_edge + bits.size() * ui + 5e-9;
    std::string folder = runner.run("af_check", param_line("af_stop", stop) + up.str() + down.str());

    AfCheckRun run;
    Table off = read_wrdata(folder + "/af_off.txt"), on = read_wrdata(folder + "/af_on.txt");
    run.off = waveform(off, "out");
    run.on = waveform(on, "out");
    run.y_on = waveform(on, "v(y)");
    if (run.off.stop() < stop - 1e-10 || run.on.stop() < stop - 1e-10) throw std::runtime_error("af_check: a run ended early");
    run.seconds = runner.seconds();
    return run;
}

void print_parameters(const Parameters& p) {
    const char* c = p.corner.c_str();
    std::printf("\nparameters at %s (deck and corner of each)\n", c);
    std::printf("  lvstl_dc %s: termination codes pd %d (%.1f ohm down), pu %d (%.1f ohm up), ODT %.1f ohm at VDDQ/6\n", c,
                p.pd_code, p.pd_ohm[p.pd_code], p.pu_code, p.pu_ohm[p.pu_code], p.odt_ohm[p.pd_code]);
    std::printf("  lvstl_dc %s: code, pull-down ohm at VDDQ/3, pull-up ohm at VDDQ/3, ODT ohm at VDDQ/6, first ZQ replica V\n", c);
    for (int k = 0; k < 64; ++k)
        std::printf("    %2d %7.2f %7.2f %7.2f %.4f\n", k, p.pd_ohm[k], p.pu_ohm[k], p.odt_ohm[k], p.zq_pad_volts[k]);
    std::printf("  lvstl_dc %s: second ZQ replica at pd %d: pu 0 %.4f V, pu 32 %.4f V, pu 63 %.4f V\n", c, p.pd_code,
                p.replica_volts(p.pd_code, 0), p.replica_volts(p.pd_code, 32), p.replica_volts(p.pd_code, 63));
    std::printf("  lvstl_edges %s: pad 20-80 %% rise %.1f ps, fall %.1f ps; far end rise %.1f ps, fall %.1f ps; din to far end %.1f ps up, %.1f ps down\n",
                c, p.edge_rise_pad / ps, p.edge_fall_pad / ps, p.edge_rise_far / ps, p.edge_fall_far / ps,
                p.edge_delay_rise / ps, p.edge_delay_fall / ps);
    std::printf("  vref %s: code 0 %.4f V, code 13 %.4f V, code 19 %.4f V, code 42 %.4f V, code 63 %.4f V\n", c, p.vref_volts[0],
                p.vref_volts[13], p.vref_volts[19], p.vref_volts[42], p.vref_volts[63]);
    std::printf("  ctle_ac %s: DC gain %.3f, zero %.0f MHz, poles %s, excess delay %.1f ps, output offset %.2f mV; fit within %.2f dB and %.1f deg to 3 GHz\n",
                c, p.ctle.gain, p.ctle.zero_hz / 1e6, p.ctle.poles_text().c_str(), p.ctle.delay / ps, p.ctle.output_offset * 1e3,
                p.ctle.fit_error_db, p.ctle.fit_error_deg);
    std::printf("  sampler_offset %s: offset %.2f mV, hysteresis %.2f mV\n", c, p.sampler_offset * 1e3, p.sampler_hysteresis * 1e3);
    std::printf("  sampler_aperture %s: 10-90 %% aperture %.1f ps, centred %.1f ps after the clock crossing\n", c, p.aperture / ps,
                p.aperture_middle / ps);
    for (int k = 0; k < 4; ++k) {
        if (std::isnan(p.vos_dfe[k]))
            std::printf("  vos %s: vs %d, DFE not measured, hold %+.1f mV (centre %+.1f), input-referred\n", c, k,
                        p.vos_hold[k] * 1e3, p.centre_hold[k] * 1e3);
        else
            std::printf("  vos %s: vs %d, DFE %+.1f mV (centre %+.1f), hold %+.1f mV (centre %+.1f), input-referred\n", c,
                        k, p.vos_dfe[k] * 1e3, p.centre_dfe[k] * 1e3, p.vos_hold[k] * 1e3, p.centre_hold[k] * 1e3);
    }
    std::printf("  channel_steps %s: pad levels %.4f V and %.4f V; DQ rise tail %.2f ns, fall tail %.2f ns\n", c, p.low_level,
                p.high_level, p.dq_rise.tail_tau / ns, p.dq_fall.tail_tau / ns);
    double peak_left = 0, peak_right = 0;
    for (double v : p.crosstalk_left.head) peak_left = std::max(peak_left, std::abs(v));
    for (double v : p.crosstalk_right.head) peak_right = std::max(peak_right, std::abs(v));
    std::printf("  channel_steps %s: crosstalk peaks %.2f mV left and %.2f mV right for a 2/3 VDDQ aggressor step\n", c,
                peak_left * 1e3, peak_right * 1e3);
    std::printf("  fbdelay %s: offset step %.1f mV a side at the output, 10-90 %% %.1f ps; fd, rise ps, fall ps\n", c,
                p.offset_step * 1e3, p.offset_step_time / ps);
    for (int k = 0; k < 32; ++k) std::printf("    %2d %7.1f %7.1f\n", k, p.feedback_rise[k] / ps, p.feedback_fall[k] / ps);
    std::printf("  dqs_front %s: pad to clock at code 0, rise %.1f ps, fall %.1f ps, edges within %.1f ps\n", c,
                p.front_rise / ps, p.front_fall / ps, p.front_spread / ps);
    std::printf("  dqs_line %s: code, pad to clk rise ps, pad to clkb rise ps\n", c);
    for (int k = 0; k < 128; k += 8) std::printf("    %3d %7.1f %7.1f\n", k, p.strobe_rise[k] / ps, p.strobe_fall[k] / ps);
    std::printf("    127 %7.1f %7.1f\n", p.strobe_rise[127] / ps, p.strobe_fall[127] / ps);
    std::printf("characterisation at %s: %.1f CPU s in ngspice\n", c, p.seconds);
}

}  // namespace orgalow::model
