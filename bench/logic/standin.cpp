// =============================================================================
// standin.cpp        Analog slice stand-in for the logic bench
// =============================================================================

#include "standin.h"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

// -----------------------------------------------------------------------------
// Tables
// -----------------------------------------------------------------------------

namespace {

struct Expected {
    const char *name;
    size_t count;
};

const Expected expected[] = {
    {"ui_ps", 1},             {"vdd_mv", 1},            {"zq_resistor_ohm", 1},
    {"zq_pullup_ohm", 64},    {"zq_pulldown_ohm", 64},  {"zq_offset_mv", 1},
    {"level_plus_mv", 1},     {"level_zero_mv", 1},     {"level_minus_mv", 1},
    {"target_h_mv", 1},       {"target_l_mv", 1},       {"threshold_h0_mv", 128},
    {"threshold_h1_mv", 128}, {"threshold_h2_mv", 128}, {"threshold_h3_mv", 128},
    {"threshold_l0_mv", 128}, {"threshold_l1_mv", 128}, {"threshold_l2_mv", 128},
    {"threshold_l3_mv", 128}, {"noise_mv", 1},          {"clock_delay_ps", 128},
    {"duty_shift_ps", 16},    {"sample_ps", 1},         {"window_lo_ps", 1},
    {"window_hi_ps", 1},
};

const char *threshold_names[8] = {
    "threshold_h0_mv", "threshold_h1_mv", "threshold_h2_mv", "threshold_h3_mv",
    "threshold_l0_mv", "threshold_l1_mv", "threshold_l2_mv", "threshold_l3_mv",
};

}  // namespace

Tables Tables::read(const std::string &path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);

    Tables tables;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        number++;
        size_t hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream fields(line);
        std::string name;
        if (!(fields >> name)) continue;

        std::vector<double> list;
        std::string word;
        while (fields >> word) {
            char *end = nullptr;
            double value = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
                throw std::runtime_error(path + ":" + std::to_string(number) + ": not a number: " + word);
            list.push_back(value);
        }
        if (list.empty()) throw std::runtime_error(path + ":" + std::to_string(number) + ": no value for " + name);
        if (tables.values.count(name)) throw std::runtime_error(path + ": " + name + " given twice");
        tables.values[name] = list;
    }

    for (const Expected &entry : expected) {
        auto found = tables.values.find(entry.name);
        if (found == tables.values.end()) throw std::runtime_error(path + ": missing " + entry.name);
        if (found->second.size() != entry.count)
            throw std::runtime_error(path + ": " + entry.name + " has " + std::to_string(found->second.size()) +
                                     " values, needs " + std::to_string(entry.count));
    }
    return tables;
}

double Tables::scalar(const std::string &name) const { return list(name).at(0); }

const std::vector<double> &Tables::list(const std::string &name) const {
    auto found = values.find(name);
    if (found == values.end()) throw std::runtime_error("no table " + name);
    return found->second;
}

// -----------------------------------------------------------------------------
// Stand-in
// -----------------------------------------------------------------------------

double pair_offset_mv(int pair, int slicer) {
    static const double offset[4] = {0.0, 3.0, -4.0, 5.0};
    return (slicer & 1) ? -offset[pair] : offset[pair];
}

StandIn::StandIn(const Tables &tables_, const Faults &faults_, uint64_t seed)
    : tables(tables_), faults(faults_), noise(seed) {
    ui = tables.scalar("ui_ps");
    vdd = tables.scalar("vdd_mv");
    zq_resistor = tables.scalar("zq_resistor_ohm");
    zq_offset = tables.scalar("zq_offset_mv");
    noise_mv = tables.scalar("noise_mv");
    level_plus = tables.scalar("level_plus_mv");
    level_zero = tables.scalar("level_zero_mv");
    level_minus = tables.scalar("level_minus_mv");
    target_h = tables.scalar("target_h_mv");
    target_l = std::fabs(tables.scalar("target_l_mv"));
    sample_ps = tables.scalar("sample_ps");
    window_lo_ps = tables.scalar("window_lo_ps");
    window_hi_ps = tables.scalar("window_hi_ps");
    pullup = &tables.list("zq_pullup_ohm");
    pulldown = &tables.list("zq_pulldown_ohm");
    clock_delay = &tables.list("clock_delay_ps");
    duty_shift = &tables.list("duty_shift_ps");
    for (int k = 0; k < 8; k++) threshold[k] = &tables.list(threshold_names[k]);
    if (!(ui > 0.0) || !(window_lo_ps < window_hi_ps) || !(vdd > 0.0))
        throw std::runtime_error("tables: ui_ps, vdd_mv or the window make no sense");
}

// Pull-up step: zqpad of the replica pull-up against the external resistor.
// Pull-down step: zqmid between the calibrated pull-up and the pull-down leg.
// The tables give no noise figure of the comparator, so it takes the
// slicer's noise_mv, which is likely pessimistic for a lone StrongARM.
bool StandIn::zq_vote(const Codes &codes) {
    if (faults.comparator_stuck >= 0) return faults.comparator_stuck != 0;
    double up = pullup->at(codes.zp & 63);
    double input;
    if (codes.zq_mid) {
        double down = pulldown->at(codes.zn & 63);
        input = vdd * down / (up + down);
    } else {
        input = vdd * zq_resistor / (zq_resistor + up);
    }
    return input + noise.gaussian(noise_mv) > vdd / 2.0 + zq_offset;
}

double StandIn::pair_difference(WireState positive, WireState negative) const {
    double up = 0.0, down = 0.0;
    if (positive == WIRE_ONE) up = level_plus - level_zero;
    if (positive == WIRE_MID) up = target_h - level_zero;
    if (negative == WIRE_ONE) down = level_minus - level_zero;
    if (negative == WIRE_MID) down = -target_l - level_zero;
    return level_zero + up + down;
}

double StandIn::threshold_h(int pair, int phase, int code) const {
    return threshold[phase]->at(code & (trim_codes - 1)) + faults.threshold_shift_mv[phase] +
           pair_offset_mv(pair, phase);
}

double StandIn::threshold_l(int pair, int phase, int code) const {
    return threshold[4 + phase]->at(code & (trim_codes - 1)) + faults.threshold_shift_mv[4 + phase] +
           pair_offset_mv(pair, 4 + phase);
}

bool StandIn::slicer_h(int pair, int phase, int code, double difference) {
    return difference + noise.gaussian(noise_mv) > threshold_h(pair, phase, code);
}

bool StandIn::slicer_l(int pair, int phase, int code, double difference) {
    return -difference + noise.gaussian(noise_mv) > threshold_l(pair, phase, code);
}

// 5 ps rms of random jitter on every sampling instant, as the budget assumes
SamplePoint StandIn::sample(int phase, const Codes &codes) {
    double instant = sample_ps + clock_delay->at(codes.dl & 127) + noise.gaussian(5.0);
    if (phase & 1) instant += duty_shift->at(codes.dc & 15) + faults.duty_error_ps;
    SamplePoint point;
    point.whole = static_cast<int>(std::floor(instant / ui));
    point.fraction_ps = instant - point.whole * ui;
    return point;
}

// -----------------------------------------------------------------------------
// Link
// -----------------------------------------------------------------------------

void Link::transmit(const WireState state[wires]) {
    size_t slot = static_cast<size_t>(count % 4096) * wires;
    for (int w = 0; w < wires; w++) history[slot + w] = state[w];
    for (int pair = 0; pair < wires / 2; pair++) {
        if (state[2 * pair] == WIRE_ONE && state[2 * pair + 1] == WIRE_ONE) illegal++;
    }
    count++;
}

void Link::state(int64_t index, WireState out[wires]) const {
    if (index < 0 || index >= count || index < count - 4000) {
        for (int w = 0; w < wires; w++) out[w] = WIRE_ZERO;
        return;
    }
    size_t slot = static_cast<size_t>(index % 4096) * wires;
    for (int w = 0; w < wires; w++) out[w] = static_cast<WireState>(history[slot + w]);
}

// Outside the window the slicer sees the neighbouring UI as much as its own,
// so it is given the mean of the two differences. A sample past a UI edge
// belongs to the next UI, which rotates the word.
void decide_word(StandIn &standin, const Link &link, const Codes &codes, int64_t word,
                 int offset_ui, uint8_t high[4], uint8_t low[4], PhaseCount &count) {
    for (int pair = 0; pair < 4; pair++) high[pair] = low[pair] = 0;

    for (int bit = 0; bit < 8; bit++) {
        int phase = bit & 3;
        SamplePoint point = standin.sample(phase, codes);
        int64_t index = 8 * word + bit + offset_ui + point.whole - Link::latency_ui;
        int64_t neighbour = index;
        if (point.fraction_ps < standin.window_lo()) neighbour = index - 1;
        if (point.fraction_ps > standin.window_hi()) neighbour = index + 1;

        WireState own[Link::wires], other[Link::wires];
        link.state(index, own);
        link.state(neighbour, other);

        for (int pair = 0; pair < 4; pair++) {
            double difference = standin.pair_difference(own[2 * pair], own[2 * pair + 1]);
            double beside = standin.pair_difference(other[2 * pair], other[2 * pair + 1]);
            double seen = 0.5 * (difference + beside);
            bool decided_high = standin.slicer_h(pair, phase, codes.trim_h[pair][phase], seen);
            bool decided_low = standin.slicer_l(pair, phase, codes.trim_l[pair][phase], seen);
            if (decided_high) high[pair] |= 1u << bit;
            if (decided_low) low[pair] |= 1u << bit;

            // mid-mode UIs have no right answer
            WireState positive = own[2 * pair], negative = own[2 * pair + 1];
            if (positive == WIRE_MID || negative == WIRE_MID) continue;
            bool true_high = positive == WIRE_ONE && negative == WIRE_ZERO;
            bool true_low = negative == WIRE_ONE && positive == WIRE_ZERO;
            count.decided[phase]++;
            if (decided_high != true_high || decided_low != true_low) count.errors[phase]++;
        }
    }
}
