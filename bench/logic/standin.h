// =============================================================================
// standin.h        Analog slice stand-in for the logic bench
// =============================================================================

#pragma once

#include <cstdint>
#include <map>
#include <random>
#include <string>
#include <vector>

// -----------------------------------------------------------------------------
// Tables
// -----------------------------------------------------------------------------

constexpr int trim_bits = 7;
constexpr int trim_codes = 1 << trim_bits;

// One corner's tables as the model exports them. read() throws on a missing
// name, a wrong count or a line that does not parse.
struct Tables {
    std::map<std::string, std::vector<double>> values;

    static Tables read(const std::string &path);
    double scalar(const std::string &name) const;
    const std::vector<double> &list(const std::string &name) const;
};

// -----------------------------------------------------------------------------
// Wire states and the fixed-seed generator
// -----------------------------------------------------------------------------

enum WireState : uint8_t { WIRE_ZERO = 0, WIRE_ONE = 1, WIRE_MID = 2 };

class Noise {
public:
    explicit Noise(uint64_t seed) : engine(seed) {}
    double gaussian(double sigma) { return sigma * normal(engine); }

private:
    std::mt19937_64 engine;
    std::normal_distribution<double> normal{0.0, 1.0};
};

// -----------------------------------------------------------------------------
// Faults a case may put on one die's stand-in
// -----------------------------------------------------------------------------

struct Faults {
    int comparator_stuck = -1;          // -1 free, else the vote it is stuck at
    double threshold_shift_mv[8] = {};  // h0..h3, l0..l3, added to the table
    double duty_error_ps = 0.0;         // added to every duty_shift_ps entry
};

// -----------------------------------------------------------------------------
// Receive slice of one die
// -----------------------------------------------------------------------------

// Codes that the logic drives into its own analog slice
struct Codes {
    int zp = 32;
    int zn = 32;
    bool zq_mid = false;        // comparator on zqmid rather than zqpad
    int trim_h[4][4] = {};      // [pair][phase]
    int trim_l[4][4] = {};
    int dc = 8;
    int dl = 0;
};

// Where a phase samples: the whole UIs it has passed and its place in the UI
struct SamplePoint {
    int whole = 0;
    double fraction_ps = 0.0;
};

class StandIn {
public:
    StandIn(const Tables &tables, const Faults &faults, uint64_t seed);

    // faults changed in the middle of a case
    void set_faults(const Faults &changed) { faults = changed; }

    // impedance comparator vote for the present codes
    bool zq_vote(const Codes &codes);

    // pair difference at the slicer input for two wire states
    double pair_difference(WireState positive, WireState negative) const;

    // slicer decisions of one pair and phase, L in its own inverted sense
    bool slicer_h(int pair, int phase, int code, double difference);
    bool slicer_l(int pair, int phase, int code, double difference);

    // sampling instant of a phase, with random jitter
    SamplePoint sample(int phase, const Codes &codes);

    double ui_ps() const { return ui; }
    double window_lo() const { return window_lo_ps; }
    double window_hi() const { return window_hi_ps; }
    double threshold_h(int pair, int phase, int code) const;
    double threshold_l(int pair, int phase, int code) const;

private:
    const Tables &tables;
    Faults faults;
    Noise noise;

    double ui, vdd, zq_resistor, zq_offset, noise_mv;
    double level_plus, level_zero, level_minus, target_h, target_l;
    double sample_ps, window_lo_ps, window_hi_ps;
    const std::vector<double> *pullup, *pulldown, *clock_delay, *duty_shift;
    const std::vector<double> *threshold[8];
};

// Extra offset of pairs 1..3 against the tabled pair 0, so the four pairs
// do not trim to the same codes
double pair_offset_mv(int pair, int slicer);

// -----------------------------------------------------------------------------
// Link: transmit history of one die, decided by the far die's stand-in
// -----------------------------------------------------------------------------

class Link {
public:
    static constexpr int wires = 8;
    static constexpr int latency_ui = 40;

    // append one transmit UI (wire states of wires 0..7)
    void transmit(const WireState state[wires]);
    int64_t transmitted() const { return count; }
    int64_t pairs_at_11() const { return illegal; }

    // wire states of an absolute UI index; before the first UI, all zero
    void state(int64_t index, WireState out[wires]) const;

private:
    std::vector<uint8_t> history = std::vector<uint8_t>(wires * 4096, 0);
    int64_t count = 0;
    int64_t illegal = 0;
};

// Decisions and errors of each phase, against the UI that the phase owns
struct PhaseCount {
    uint64_t decided[4] = {};
    uint64_t errors[4] = {};
};

// Decide one receive word of 8 UIs for every pair. offset_ui is the divider
// start state plus any slip; bit i of word j decides UI 8 j + i + offset_ui.
void decide_word(StandIn &standin, const Link &link, const Codes &codes, int64_t word,
                 int offset_ui, uint8_t high[4], uint8_t low[4], PhaseCount &count);
