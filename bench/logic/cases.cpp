// =============================================================================
// cases.cpp        Logic bench cases and the training run
// =============================================================================

#include "bench.h"

extern "C" {
#include "menip_registers.h"
}

#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>

namespace {

constexpr uint64_t seed = 20261221;
constexpr int64_t us = 1000000;          // ps
constexpr int64_t period_near = 10000;   // die A, 100 MHz
constexpr int64_t period_far = 10004;    // die B, 400 ppm slow, so the clocks drift

// -----------------------------------------------------------------------------
// Payload sources
// -----------------------------------------------------------------------------

uint64_t mix(uint64_t value) {
    value ^= value >> 33;
    value *= 0xff51afd7ed558ccdULL;
    value ^= value >> 33;
    value *= 0xc4ceb9fe1a85ec53ULL;
    value ^= value >> 33;
    return value;
}

Payload random_payload(uint64_t salt, uint64_t index) {
    uint64_t low = mix(index * 2 + salt), high = mix(index * 2 + 1 + salt);
    return {static_cast<uint32_t>(low), static_cast<uint32_t>(low >> 32), static_cast<uint32_t>(high)};
}

// row (ABC, A the most significant bit) of group g and UI u
int payload_row(const Payload &word, int group, int ui) {
    int base = 48 * group + 3 * ui;
    auto bit = [&](int index) { return (word[index / 32] >> (index % 32)) & 1u; };
    return static_cast<int>(bit(base) << 2 | bit(base + 1) << 1 | bit(base + 2));
}

// -----------------------------------------------------------------------------
// The PPD map, as the plan tabulates it: ABC -> (O, E)
// -----------------------------------------------------------------------------

const int map_odd[8] = {-1, 0, -1, -1, 0, 0, +1, +1};   // index ABC
const int map_even[8] = {-1, +1, 0, +1, -1, 0, -1, 0};

int pair_symbol(uint8_t positive, uint8_t negative) {
    if (positive == WIRE_ONE && negative == WIRE_ZERO) return +1;
    if (positive == WIRE_ZERO && negative == WIRE_ONE) return -1;
    if (positive == WIRE_ZERO && negative == WIRE_ZERO) return 0;
    return 99;
}

// -----------------------------------------------------------------------------
// Set-ups
// -----------------------------------------------------------------------------

struct Setup {
    std::unique_ptr<Bench> bench;
    Die *a = nullptr;
    Die *b = nullptr;
};

Setup two_dies(const Tables &tables, const Faults &faults_a, const Faults &faults_b, uint64_t run_seed = seed) {
    Setup setup;
    setup.bench = std::make_unique<Bench>(tables, run_seed);
    setup.a = &setup.bench->add_die("die_a", faults_a, period_near);
    setup.b = &setup.bench->add_die("die_b", faults_b, period_far);
    setup.bench->connect(*setup.b, *setup.a);
    setup.bench->connect(*setup.a, *setup.b);
    setup.a->rx_offset = 1300;
    setup.b->rx_offset = 3100;
    setup.b->core_phase = 3700;
    setup.a->payload_source = [](uint64_t index) { return random_payload(11, index); };
    setup.b->payload_source = [](uint64_t index) { return random_payload(29, index); };
    return setup;
}

Setup one_die(const Tables &tables, const Faults &faults) {
    Setup setup;
    setup.bench = std::make_unique<Bench>(tables, seed);
    setup.a = &setup.bench->add_die("die_a", faults, period_near);
    setup.b = setup.a;
    setup.a->payload_source = [](uint64_t index) { return random_payload(11, index); };
    return setup;
}

// Delay step over duty step, signed, four fraction bits, from the tables
int duty_ratio(const Tables &tables) {
    const auto &delay = tables.list("clock_delay_ps");
    const auto &duty = tables.list("duty_shift_ps");
    double delay_step = (delay.back() - delay.front()) / (delay.size() - 1);
    double duty_step = (duty.back() - duty.front()) / (duty.size() - 1);
    if (!(std::fabs(duty_step) > 0.01)) throw std::runtime_error("duty_shift_ps does not move with its code");
    int ratio = static_cast<int>(std::lround(16.0 * delay_step / duty_step));
    return std::max(-128, std::min(127, ratio));
}

// Delay codes in half a UI at the mean step of the line, from the tables
unsigned half_ui(const Tables &tables) {
    const auto &delay = tables.list("clock_delay_ps");
    double delay_step = (delay.back() - delay.front()) / (delay.size() - 1);
    if (!(delay_step > 0.01)) throw std::runtime_error("clock_delay_ps does not rise with its code");
    long codes = std::lround(0.5 * tables.scalar("ui_ps") / delay_step);
    return static_cast<unsigned>(std::max(1L, std::min(63L, codes)));
}

menip_settings settings_for(const Tables &tables) {
    menip_settings settings;
    menip_default_settings(&settings);
    settings.duty_ratio = duty_ratio(tables);
    settings.half_ui = half_ui(tables);
    return settings;
}

void release(Setup &setup) {
    setup.bench->start();
    setup.bench->run_for(2 * us);
}

std::string describe(const menip_report &report) {
    std::ostringstream text;
    text << "outcome " << menip_outcome_name(report.outcome);
    for (int step = MENIP_STEP_IMPEDANCE; step <= MENIP_STEP_PRBS; step++) {
        if (report.attempts[step] > 1)
            text << ", " << menip_step_name(static_cast<menip_step>(step)) << " attempts " << report.attempts[step];
    }
    if (report.outcome != MENIP_PASS) {
        text << ", step " << menip_step_name(report.failed_step) << ", link " << report.failed_link
             << ", cause " << report.cause;
        if (report.trim_fail) text << ", trim_fail 0x" << std::hex << report.trim_fail << std::dec;
    }
    return text.str();
}

// -----------------------------------------------------------------------------
// Checks after training
// -----------------------------------------------------------------------------

struct Result {
    bool pass = true;
    double training_us = 0.0;
    std::vector<std::string> notes;

    void fail(const std::string &note) {
        pass = false;
        notes.push_back(note);
    }
    void note(const std::string &text) { notes.push_back(text); }
};

std::string format(const char *pattern, double a, double b = 0, double c = 0, double d = 0) {
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

// Payload from transmitter to receiver, compared word by word at the lag that
// matches. A word that matches at no lag counts all its bits in error.
uint64_t payload_errors(Bench &bench, Die &transmitter, Die &receiver, int words, Result &result) {
    transmitter.payload_sent.clear();
    receiver.payload_received.clear();
    transmitter.record_payload = receiver.record_payload = true;
    bench.run_for((words + 40) * transmitter.core_period);
    transmitter.record_payload = receiver.record_payload = false;

    const auto &sent = transmitter.payload_sent;
    const auto &received = receiver.payload_received;
    if (received.size() < static_cast<size_t>(words / 2)) {
        result.fail(receiver.name + " gave " + std::to_string(received.size()) + " valid words");
        return static_cast<uint64_t>(words) * 96;
    }

    int best_lag = 0;
    size_t best_matches = 0;
    for (int lag = -60; lag <= 60; lag++) {
        size_t matches = 0;
        for (size_t i = 0; i < received.size(); i++) {
            int64_t j = static_cast<int64_t>(i) + lag;
            if (j >= 0 && j < static_cast<int64_t>(sent.size()) && sent[j] == received[i]) matches++;
        }
        if (matches > best_matches) {
            best_matches = matches;
            best_lag = lag;
        }
    }

    uint64_t errors = 0, compared = 0;
    for (size_t i = 0; i < received.size(); i++) {
        int64_t j = static_cast<int64_t>(i) + best_lag;
        if (j < 0 || j >= static_cast<int64_t>(sent.size())) continue;
        for (int k = 0; k < 3; k++) errors += __builtin_popcount(sent[j][k] ^ received[i][k]);
        compared++;
    }
    if (best_matches == 0) errors = received.size() * 96;
    result.note(transmitter.name + " to " + receiver.name + ": " + std::to_string(compared * 96) + " bits, " +
                std::to_string(errors) + " errors");
    if (errors) result.fail("payload errors " + transmitter.name + " to " + receiver.name);
    return errors;
}

// Impedance of the transmitter's drivers and the receiver's termination
void check_impedance(const Tables &tables, const menip_codes &sent, const menip_codes &heard, Result &result) {
    const auto &pullup = tables.list("zq_pullup_ohm");
    const auto &pulldown = tables.list("zq_pulldown_ohm");
    double resistor = tables.scalar("zq_resistor_ohm");
    double up = pullup.at(sent.zp) / resistor - 1.0;
    double down = pulldown.at(sent.zn) / pullup.at(sent.zp) - 1.0;
    double term = pulldown.at(heard.rzn) / resistor - 1.0;
    if (std::fabs(up) > 0.05 || std::fabs(down) > 0.05 || std::fabs(term) > 0.08)
        result.fail(format("impedance off: pull-up %+.3f, pull-down %+.3f, termination %+.3f", up, down, term));
}

// Worst distance of a receiver's slicer thresholds from their targets
double worst_threshold_error(const Tables &tables, const menip_codes &heard, const Faults &faults) {
    StandIn standin(tables, faults, 1);
    double target_h = tables.scalar("target_h_mv"), target_l = std::fabs(tables.scalar("target_l_mv"));
    double worst = 0.0;
    for (int pair = 0; pair < 4; pair++) {
        for (int phase = 0; phase < 4; phase++) {
            double high = standin.threshold_h(pair, phase, heard.trim_h[pair][phase]) - target_h;
            double low = standin.threshold_l(pair, phase, heard.trim_l[pair][phase]) - target_l;
            worst = std::max({worst, std::fabs(high), std::fabs(low)});
        }
    }
    return worst;
}

// Codes read back through the registers and judged on the stand-in's tables.
// The threshold limit is the trim's own quantisation and noise, except where
// a case judges against the specification's 15 mV row.
void check_codes(const Tables &tables, Die &transmitter, Die &receiver, const Faults &faults,
                 Result &result, double threshold_limit_mv = 4.0) {
    menip_codes sent{}, heard{};
    menip_read_codes(&transmitter.handle, &sent);
    menip_read_codes(&receiver.handle, &heard);
    check_impedance(tables, sent, heard, result);

    double worst = worst_threshold_error(tables, heard, faults);
    if (worst > threshold_limit_mv) result.fail(format("threshold error after trim %.1f mV", worst));

    // sampling instants of both phase pairs against the window centre
    const auto &delay = tables.list("clock_delay_ps");
    const auto &duty = tables.list("duty_shift_ps");
    double ui = tables.scalar("ui_ps");
    double centre = 0.5 * (tables.scalar("window_lo_ps") + tables.scalar("window_hi_ps"));
    double even = std::fmod(tables.scalar("sample_ps") + delay.at(heard.dl), ui);
    double odd = std::fmod(tables.scalar("sample_ps") + delay.at(heard.dl) + duty.at(heard.dc) + faults.duty_error_ps, ui);
    if (std::fabs(even - centre) > 35.0 || std::fabs(odd - centre) > 35.0)
        result.fail(format("sampling off centre: p0/p2 %+.0f ps, p1/p3 %+.0f ps (dl %.0f, dc %.0f)", even - centre,
                           odd - centre, heard.dl, heard.dc));
    result.note(format("zp %.0f zn %.0f rzn %.0f", sent.zp, sent.zn, heard.rzn) +
                format(" dl %.0f dc %.0f, worst threshold error %.1f mV", heard.dl, heard.dc, worst) +
                format(", p0/p2 %+.0f ps p1/p3 %+.0f ps from centre", even - centre, odd - centre));
}

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------

struct Figures {
    int map_rows = 0;
    int unreachable_trim_flagged = 0;
};

// A trained link from die A to die B, checked by its codes and its payload
Result train_and_check(const Tables &tables, Setup &setup, const Faults &faults_b, bool both_ways) {
    Result result;
    menip_link links[2] = {{&setup.b->handle, &setup.a->handle}, {&setup.a->handle, &setup.b->handle}};
    menip_settings settings = settings_for(tables);
    menip_report report;
    enum menip_outcome outcome = menip_train(links, both_ways ? 2 : 1, &settings, &report);
    result.training_us = setup.b->core_cycles / 100.0;
    result.note("training " + describe(report) + format(" in %.1f us", result.training_us));
    if (outcome != MENIP_PASS) {
        result.fail("training failed");
        return result;
    }
    check_codes(tables, *setup.a, *setup.b, faults_b, result);
    payload_errors(*setup.bench, *setup.a, *setup.b, 300, result);
    if (both_ways) {
        check_codes(tables, *setup.b, *setup.a, Faults{}, result);
        payload_errors(*setup.bench, *setup.b, *setup.a, 300, result);
    }
    return result;
}

Result case_nominal(const Tables &tables, Figures &) {
    Setup setup = two_dies(tables, Faults{}, Faults{});
    release(setup);
    return train_and_check(tables, setup, Faults{}, true);
}

// One pull-down code of the replica lands exactly on the comparator's
// decision, as some offset draw will put it, so that code votes either way.
// Either neighbouring code is within quantisation, and training must pass.
Result case_impedance_at_threshold(const Tables &tables, Figures &) {
    Tables placed = tables;
    double vdd = tables.scalar("vdd_mv"), resistor = tables.scalar("zq_resistor_ohm");
    double threshold = vdd / 2.0 + tables.scalar("zq_offset_mv");
    const auto &pullup = tables.list("zq_pullup_ohm");
    auto &pulldown = placed.values["zq_pulldown_ohm"];

    // codes the search ends on without noise
    int up = 0;
    while (up < 62 && vdd * resistor / (resistor + pullup[up + 1]) < threshold) up++;
    int down = 0;
    while (down < 62 && vdd * pulldown[down + 1] / (pullup[up] + pulldown[down + 1]) > threshold) down++;
    pulldown[down + 1] = threshold * pullup[up] / (vdd - threshold);

    Result result;
    int first_failed = 0, failed = 0, runs = 20;
    for (int run = 0; run < runs; run++) {
        Setup setup = two_dies(placed, Faults{}, Faults{}, seed + 101 * run);
        release(setup);
        menip_link link = {&setup.b->handle, &setup.a->handle};
        menip_settings settings = settings_for(placed);
        menip_report report;
        menip_run_step(&link, 1, MENIP_STEP_IMPEDANCE, &settings, &report);
        if (report.attempts[MENIP_STEP_IMPEDANCE] > 1) first_failed++;
        if (report.outcome != MENIP_PASS) failed++;
    }
    result.note(format("pull-up code %.0f, pull-down code %.0f placed on the decision", up, down + 1));
    result.note(format("of %.0f runs on two dies, %.0f needed a retry and %.0f failed three attempts", runs,
                       first_failed, failed));
    if (failed) result.fail("the impedance step failed with a working comparator");
    return result;
}

// Every step started on its own, as software does when it retrains one
Result case_steps_alone(const Tables &tables, Figures &) {
    Setup setup = two_dies(tables, Faults{}, Faults{});
    release(setup);
    Result result;
    menip_link link = {&setup.b->handle, &setup.a->handle};
    menip_settings settings = settings_for(tables);
    const menip_step order[] = {MENIP_STEP_IMPEDANCE, MENIP_STEP_TRIM, MENIP_STEP_TIMING, MENIP_STEP_ALIGN,
                                MENIP_STEP_PRBS, MENIP_STEP_TIMING, MENIP_STEP_ALIGN};
    for (menip_step step : order) {
        menip_report report;
        enum menip_outcome outcome = menip_run_step(&link, 1, step, &settings, &report);
        result.note(std::string(menip_step_name(step)) + ": " + describe(report));
        if (outcome != MENIP_PASS) {
            result.fail(std::string(menip_step_name(step)) + " alone failed");
            return result;
        }
    }
    uint32_t status = setup.bench->read(*setup.b, MENIP_STATUS);
    if (!(status & MENIP_STATUS_READY)) result.fail("STATUS.READY is not set after every step passed");
    setup.bench->write(*setup.a, MENIP_PATTERN, MENIP_PATTERN_PAYLOAD);
    check_codes(tables, *setup.a, *setup.b, Faults{}, result);
    payload_errors(*setup.bench, *setup.a, *setup.b, 300, result);
    return result;
}

// Each row is counted once the encoder's wires and the decoder's bits
// reproduce it at every UI where it was sent.
Result case_map_rows(const Tables &tables, Figures &figures) {
    Setup setup = two_dies(tables, Faults{}, Faults{});
    release(setup);
    Result result = train_and_check(tables, setup, Faults{}, false);
    if (!result.pass) return result;

    Die &a = *setup.a, &b = *setup.b;
    a.wires_sent.clear();
    a.record_wires = true;
    payload_errors(*setup.bench, a, b, 400, result);
    a.record_wires = false;

    // encoder: the UI offset at which the wires follow the payload
    const auto &sent = a.payload_sent;
    const auto &wires = a.wires_sent;
    int words = static_cast<int>(sent.size()) - 20;
    size_t best_offset = 0, best_matches = 0;
    for (size_t offset = 0; offset < 1024 && offset + 16 * words < wires.size(); offset++) {
        size_t matches = 0;
        for (int k = 0; k < words; k++) {
            for (int ui = 0; ui < 16; ui++) {
                const auto &state = wires[offset + 16 * k + ui];
                int row = payload_row(sent[k], 0, ui);
                if (pair_symbol(state[0], state[1]) == map_odd[row] && pair_symbol(state[2], state[3]) == map_even[row])
                    matches++;
            }
        }
        if (matches > best_matches) {
            best_matches = matches;
            best_offset = offset;
        }
    }
    int occurrences[8] = {}, encoder_misses[8] = {};
    for (int k = 0; k < words && best_offset + 16 * words < wires.size(); k++) {
        for (int group = 0; group < 2; group++) {
            for (int ui = 0; ui < 16; ui++) {
                const auto &state = wires[best_offset + 16 * k + ui];
                int row = payload_row(sent[k], group, ui);
                occurrences[row]++;
                if (pair_symbol(state[4 * group], state[4 * group + 1]) != map_odd[row] ||
                    pair_symbol(state[4 * group + 2], state[4 * group + 3]) != map_even[row])
                    encoder_misses[row]++;
            }
        }
    }

    // decoder: rows of the received words at their lag
    const auto &received = b.payload_received;
    int best_lag = 0;
    size_t lag_matches = 0;
    for (int lag = -60; lag <= 60; lag++) {
        size_t matches = 0;
        for (size_t i = 0; i < received.size(); i++) {
            int64_t j = static_cast<int64_t>(i) + lag;
            if (j >= 0 && j < static_cast<int64_t>(sent.size()) && sent[j] == received[i]) matches++;
        }
        if (matches > lag_matches) {
            lag_matches = matches;
            best_lag = lag;
        }
    }
    int decoded[8] = {}, decoder_misses[8] = {};
    for (size_t i = 0; i < received.size() && lag_matches; i++) {
        int64_t j = static_cast<int64_t>(i) + best_lag;
        if (j < 0 || j >= static_cast<int64_t>(sent.size())) continue;
        for (int group = 0; group < 2; group++) {
            for (int ui = 0; ui < 16; ui++) {
                int row = payload_row(sent[j], group, ui);
                decoded[row]++;
                if (payload_row(received[i], group, ui) != row) decoder_misses[row]++;
            }
        }
    }

    int rows = 0;
    std::ostringstream text;
    for (int row = 7; row >= 0; row--) {
        bool good = occurrences[row] > 0 && decoded[row] > 0 && !encoder_misses[row] && !decoder_misses[row];
        rows += good;
        text << " " << (row >> 2) << ((row >> 1) & 1) << (row & 1) << ":" << occurrences[row] << "/"
             << encoder_misses[row] << "/" << decoder_misses[row];
    }
    result.note("rows (sent/encoder misses/decoder misses)" + text.str());
    int64_t illegal = a.link.pairs_at_11() + b.link.pairs_at_11();
    result.note("pairs at (1,1): " + std::to_string(illegal));
    if (illegal) result.fail("a pair carried (1,1)");
    figures.map_rows = rows;
    if (rows != 8) result.fail(std::to_string(rows) + " of 8 map rows");
    return result;
}

Result stuck_comparator(const Tables &tables, int value) {
    Faults faults;
    faults.comparator_stuck = value;
    Setup setup = one_die(tables, faults);
    release(setup);
    Result result;
    menip_link link = {&setup.a->handle, &setup.a->handle};
    menip_settings settings = settings_for(tables);
    menip_report report;
    menip_train(&link, 1, &settings, &report);
    result.note("training " + describe(report));
    if (report.outcome != MENIP_FAIL || report.failed_step != MENIP_STEP_IMPEDANCE)
        result.fail("the impedance step was not reported");
    uint32_t zp = setup.bench->read(*setup.a, MENIP_ZP), zn = setup.bench->read(*setup.a, MENIP_ZN);
    result.note("driver codes after the failure: zp " + std::to_string(zp) + " zn " + std::to_string(zn));
    if (zp != 32 || zn != 32) result.fail("drivers left their reset codes");
    return result;
}

Result case_stuck_low(const Tables &tables, Figures &) { return stuck_comparator(tables, 0); }
Result case_stuck_high(const Tables &tables, Figures &) { return stuck_comparator(tables, 1); }

// The impedance step runs out of time while the comparator is stuck high,
// ahead of the moment its search would end. The comparator then works again
// and the step is retried at once. The retry must search afresh and pass,
// rather than take the end of the first search.
Result case_impedance_retry(const Tables &tables, Figures &) {
    Faults stuck;
    stuck.comparator_stuck = 1;
    Setup setup = one_die(tables, stuck);
    release(setup);
    Die &a = *setup.a;
    Bench &bench = *setup.bench;
    Result result;
    menip_link link = {&a.handle, &a.handle};
    menip_settings settings = settings_for(tables);
    settings.retries = 0;

    bench.write(a, MENIP_TIMEOUT_IMPEDANCE, 100);
    menip_report report;
    menip_run_step(&link, 1, MENIP_STEP_IMPEDANCE, &settings, &report);
    result.note("first attempt: " + describe(report));
    if (report.outcome != MENIP_FAIL || report.cause != MENIP_CAUSE_TIMEOUT)
        result.fail("the first attempt did not time out");

    a.standin->set_faults(Faults{});
    bench.write(a, MENIP_TIMEOUT_IMPEDANCE, 600);
    enum menip_outcome outcome = menip_run_step(&link, 1, MENIP_STEP_IMPEDANCE, &settings, &report);
    result.note("retry: " + describe(report));
    if (outcome != MENIP_PASS) {
        result.fail("the retry failed");
        return result;
    }
    menip_codes codes{};
    menip_read_codes(&a.handle, &codes);
    result.note(format("zp %.0f zn %.0f rzn %.0f", codes.zp, codes.zn, codes.rzn));
    check_impedance(tables, codes, codes, result);
    return result;
}

// Trim registers at reset, then codes written by hand and read back through
// the library and at the ports. Every slicer gets its own code, the set
// holds 0, 64 and 127, and bit 7 of each byte is written 1 and must be
// dropped.
Result case_trim_registers(const Tables &tables, Figures &) {
    Setup setup = one_die(tables, Faults{});
    release(setup);
    Die &a = *setup.a;
    Bench &bench = *setup.bench;
    Result result;

    menip_codes codes{};
    menip_read_codes(&a.handle, &codes);
    Codes ports = read_port_codes(a);
    const int mid = MENIP_TRIM_MID;
    for (int pair = 0; pair < 4; pair++) {
        for (int phase = 0; phase < 4; phase++) {
            if (codes.trim_h[pair][phase] != static_cast<unsigned>(mid) ||
                codes.trim_l[pair][phase] != static_cast<unsigned>(mid) || ports.trim_h[pair][phase] != mid ||
                ports.trim_l[pair][phase] != mid)
                result.fail(format("pair %.0f phase %.0f does not reset to the mid code", pair, phase));
        }
    }

    auto code_of = [](int slicer) { return slicer == 31 ? 0 : (slicer * 37 + 64) % trim_codes; };
    for (int pair = 0; pair < 4; pair++) {
        uint32_t high = 0, low = 0;
        for (int phase = 0; phase < 4; phase++) {
            high |= (0x80u | code_of(4 * pair + phase)) << (8 * phase);
            low |= (0x80u | code_of(16 + 4 * pair + phase)) << (8 * phase);
        }
        bench.write(a, MENIP_TRIM_H(pair), high);
        bench.write(a, MENIP_TRIM_L(pair), low);
    }
    bench.run_for(us / 10);

    menip_read_codes(&a.handle, &codes);
    ports = read_port_codes(a);
    int wrong = 0;
    for (int pair = 0; pair < 4; pair++) {
        for (int phase = 0; phase < 4; phase++) {
            int high = code_of(4 * pair + phase), low = code_of(16 + 4 * pair + phase);
            if (codes.trim_h[pair][phase] != static_cast<unsigned>(high) || ports.trim_h[pair][phase] != high) wrong++;
            if (codes.trim_l[pair][phase] != static_cast<unsigned>(low) || ports.trim_l[pair][phase] != low) wrong++;
        }
        if (bench.read(a, MENIP_TRIM_H(pair)) & 0x80808080u) wrong++;
    }
    result.note(format("codes wrong of 32: %.0f", wrong));
    if (wrong) result.fail("trim codes written by hand do not read back");
    return result;
}

// One slicer of each pair carries an offset past its trim range
Result trim_beyond(const Tables &tables, Figures &figures, int slicer, double shift, uint32_t bit) {
    Faults faults;
    faults.threshold_shift_mv[slicer] = shift;
    Setup setup = one_die(tables, faults);
    release(setup);
    Result result;
    menip_link link = {&setup.a->handle, &setup.a->handle};
    menip_settings settings = settings_for(tables);
    menip_report report;
    menip_train(&link, 1, &settings, &report);
    result.note(format("offset %+.1f mV, training ", shift) + describe(report));
    bool flagged = report.outcome == MENIP_FAIL && report.failed_step == MENIP_STEP_TRIM && (report.trim_fail & bit);
    if (flagged)
        figures.unreachable_trim_flagged++;
    else
        result.fail("the unreachable slicer was not flagged by the trim step");
    return result;
}

// The offsets are taken from the corner's own tables and put the target 20 mV
// past the rail code, so the range may grow without the slicer coming back
// into reach. Pair 0 carries no extra offset.
Result case_trim_beyond_high(const Tables &tables, Figures &figures) {
    double lowest = tables.list("threshold_h1_mv").front();
    return trim_beyond(tables, figures, 1, tables.scalar("target_h_mv") - lowest + 20.0, 1u << 1);
}

Result case_trim_beyond_low(const Tables &tables, Figures &figures) {
    double highest = tables.list("threshold_l2_mv").back();
    return trim_beyond(tables, figures, 6, std::fabs(tables.scalar("target_l_mv")) - highest - 20.0, 1u << 18);
}

Result divider_start(const Tables &tables, int state) {
    Setup setup = two_dies(tables, Faults{}, Faults{});
    setup.b->offset_ui = 2 * (state & 3);
    setup.b->clk100_half = state >> 2;
    release(setup);
    Result result = train_and_check(tables, setup, Faults{}, false);
    uint32_t align = setup.bench->read(*setup.b, MENIP_ALIGN_STATUS);
    result.note("rotation " + std::to_string(MENIP_ALIGN_ROTATION(align)));
    return result;
}

// The receive divider slips by 2 UI once the scan passes delay code 12
Result case_divider_slip(const Tables &tables, Figures &) {
    Setup setup = two_dies(tables, Faults{}, Faults{});
    release(setup);
    Die &b = *setup.b;
    bool slipped = false;
    double when = 0.0;
    setup.bench->on_tick = [&]() {
        bool scanning = (b.last_status & MENIP_STATUS_BUSY) && MENIP_STATUS_STEP(b.last_status) == MENIP_STEP_TIMING;
        if (!slipped && scanning && b.top->dl >= 12) {
            b.offset_ui += 2;
            slipped = true;
            when = setup.bench->time() * 1e-6;
        }
    };
    Result result = train_and_check(tables, setup, Faults{}, false);
    setup.bench->on_tick = nullptr;
    if (!slipped) result.fail("no slip: the scan never passed delay code 12");
    else result.note(format("slipped 2 UI at %.2f us", when));
    return result;
}

// The far die has run its own schedule out and sends payload when training
// starts late on the near die. During the first trim the far die's pattern
// is changed behind the library's back, so the trim fails and is retried.
Result case_late_start_retry(const Tables &tables, Figures &) {
    Setup setup = two_dies(tables, Faults{}, Faults{});
    setup.a->payload_source = [](uint64_t) { return Payload{0, 0, 0}; };
    setup.a->top->auto_train = 1;
    release(setup);
    setup.bench->run_for(100 * us);

    Die &a = *setup.a, &b = *setup.b;
    Result result;
    uint32_t pattern = setup.bench->read(a, MENIP_PATTERN);
    result.note("far die sends pattern " + std::to_string(MENIP_PATTERN_SENT(pattern)) + " when training starts");
    if (MENIP_PATTERN_SENT(pattern) != MENIP_PATTERN_PAYLOAD) result.fail("the far die was not sending payload");
    bool disturbed = false;
    setup.bench->after_read = [&](Die &die, uint32_t address, uint32_t value) {
        if (disturbed || &die != &b || address != MENIP_STATUS) return;
        if ((value & MENIP_STATUS_BUSY) && MENIP_STATUS_STEP(value) == MENIP_STEP_TRIM) {
            setup.bench->write(a, MENIP_PATTERN, MENIP_PATTERN_PAYLOAD);
            disturbed = true;
        }
    };

    menip_link link = {&b.handle, &a.handle};
    menip_settings settings = settings_for(tables);
    settings.retries = 2;
    menip_report report;
    enum menip_outcome outcome = menip_train(&link, 1, &settings, &report);
    setup.bench->after_read = nullptr;
    result.note("training " + describe(report));
    if (!disturbed) result.fail("the far pattern was never disturbed");
    if (outcome != MENIP_PASS) {
        result.fail("training failed after retries");
        return result;
    }
    if (report.attempts[MENIP_STEP_TRIM] < 2) result.fail("the disturbed trim was not retried");
    a.payload_source = [](uint64_t index) { return random_payload(11, index); };
    check_codes(tables, a, b, Faults{}, result);
    payload_errors(*setup.bench, a, b, 300, result);
    return result;
}

// The far die still sends the mid L pattern when the timing step starts and
// turns to the alignment pattern 2 us later, as a far die whose schedule lags
// can. The codes scanned before the pattern arrives must not be taken for the
// edge of a window.
Result case_timing_pattern_late(const Tables &tables, Figures &) {
    Setup setup = two_dies(tables, Faults{}, Faults{});
    release(setup);
    Die &a = *setup.a, &b = *setup.b;
    Bench &bench = *setup.bench;
    Result result;
    menip_link link = {&b.handle, &a.handle};
    menip_settings settings = settings_for(tables);
    settings.retries = 0;
    menip_report report;
    for (menip_step step : {MENIP_STEP_IMPEDANCE, MENIP_STEP_TRIM}) {
        if (menip_run_step(&link, 1, step, &settings, &report) != MENIP_PASS) {
            result.fail(std::string(menip_step_name(step)) + " failed: " + describe(report));
            return result;
        }
    }

    bool disturbed = false;
    int64_t arrival = never;
    bench.after_read = [&](Die &die, uint32_t address, uint32_t value) {
        if (&die != &b || address != MENIP_STATUS) return;
        bool timing = (value & MENIP_STATUS_BUSY) && MENIP_STATUS_STEP(value) == MENIP_STEP_TIMING;
        if (!disturbed && timing) {
            bench.write(a, MENIP_PATTERN, MENIP_PATTERN_MID_L);
            disturbed = true;
            arrival = bench.time() + 2 * us;
        } else if (bench.time() >= arrival) {
            bench.write(a, MENIP_PATTERN, MENIP_PATTERN_ALIGN);
            arrival = never;
            result.note(format("alignment pattern from %.2f us, delay code %.0f", bench.time() * 1e-6, b.top->dl));
        }
    };
    enum menip_outcome outcome = menip_run_step(&link, 1, MENIP_STEP_TIMING, &settings, &report);
    bench.after_read = nullptr;
    result.note("timing: " + describe(report));
    if (!disturbed || arrival != never) result.fail("the far pattern was not held back and released");
    if (outcome != MENIP_PASS) {
        result.fail("the timing step failed");
        return result;
    }
    for (menip_step step : {MENIP_STEP_ALIGN, MENIP_STEP_PRBS}) {
        if (menip_run_step(&link, 1, step, &settings, &report) != MENIP_PASS) {
            result.fail(std::string(menip_step_name(step)) + " failed: " + describe(report));
            return result;
        }
    }
    bench.write(a, MENIP_PATTERN, MENIP_PATTERN_PAYLOAD);
    check_codes(tables, a, b, Faults{}, result);
    payload_errors(bench, a, b, 300, result);
    return result;
}

// Untrimmed thresholds sit near the ends of the trim range, so the codes
// found lie within a few codes of a rail.
Result case_untrimmed_edge(const Tables &tables, Figures &) {
    Faults faults;
    double target_h = tables.scalar("target_h_mv"), target_l = std::fabs(tables.scalar("target_l_mv"));
    const char *names[8] = {"threshold_h0_mv", "threshold_h1_mv", "threshold_h2_mv", "threshold_h3_mv",
                            "threshold_l0_mv", "threshold_l1_mv", "threshold_l2_mv", "threshold_l3_mv"};
    for (int slicer = 0; slicer < 8; slicer++) {
        int edge = (slicer & 1) ? trim_codes - 8 : 7;
        double target = slicer < 4 ? target_h : target_l;
        faults.threshold_shift_mv[slicer] = target - tables.list(names[slicer]).at(edge);
    }
    Setup setup = two_dies(tables, Faults{}, faults);
    release(setup);
    Result result = train_and_check(tables, setup, faults, false);
    return result;
}

// Trains die B from die A and requires the timing step to fail on its duty
// code, noting both windows and the duty code left
void expect_duty_failure(const Tables &tables, Setup &setup, Result &result, const std::string &miss) {
    menip_link link = {&setup.b->handle, &setup.a->handle};
    menip_settings settings = settings_for(tables);
    menip_report report;
    menip_train(&link, 1, &settings, &report);
    result.note("training " + describe(report));
    uint32_t even = setup.bench->read(*setup.b, MENIP_WINDOW_EVEN), odd = setup.bench->read(*setup.b, MENIP_WINDOW_ODD);
    result.note(format("windows p0/p2 %.0f to %.0f, p1/p3 %.0f to %.0f", MENIP_WINDOW_FIRST(even),
                       MENIP_WINDOW_LAST(even), MENIP_WINDOW_FIRST(odd), MENIP_WINDOW_LAST(odd)) +
                format(", dc %.0f", setup.bench->read(*setup.b, MENIP_DC) & 15u));
    if (report.outcome != MENIP_FAIL || report.failed_step != MENIP_STEP_TIMING || report.cause != MENIP_CAUSE_DUTY)
        result.fail(miss);
}

Result duty_case(const Tables &tables, double error_ps, bool reachable) {
    Faults faults;
    faults.duty_error_ps = error_ps;
    Setup setup = two_dies(tables, Faults{}, faults);
    release(setup);
    if (reachable) {
        Result result = train_and_check(tables, setup, faults, false);
        result.note(format("duty error %+.1f ps", error_ps));
        return result;
    }

    Result result;
    result.note(format("duty error %+.1f ps", error_ps));
    expect_duty_failure(tables, setup, result, "the duty code out of range was not reported by the timing step");
    return result;
}

// The duty errors come from this corner's own duty table: three codes inside
// the trim range, and beyond its end by three codes and one delay step. The
// scan finds each window centre to half a delay step, so an error beyond by
// less than a delay step may be read as inside.
Result case_duty_inside(const Tables &tables, Figures &) {
    const auto &duty = tables.list("duty_shift_ps");
    return duty_case(tables, -duty.at(3), true);
}

Result case_duty_beyond(const Tables &tables, Figures &) {
    const auto &duty = tables.list("duty_shift_ps");
    const auto &delay = tables.list("clock_delay_ps");
    double step = (duty.back() - duty.front()) / (duty.size() - 1);
    double delay_step = (delay.back() - delay.front()) / (delay.size() - 1);
    return duty_case(tables, -duty.front() + 3.0 * step + delay_step, false);
}

// The duty trim does not move p1/p3, which sample four delay steps away from
// p0/p2. The scan finds the offset and sets a duty code, which leaves the
// offset as it was, so the checks after the move must fail the step. With a
// short duty step (the hand table) the code needed lies outside the range,
// which fails the step first.
Result case_duty_trim_stuck(const Tables &tables, Figures &) {
    const auto &duty = tables.list("duty_shift_ps");
    const auto &delay = tables.list("clock_delay_ps");
    double delay_step = (delay.back() - delay.front()) / (delay.size() - 1);
    Tables stuck = tables;
    for (double &value : stuck.values["duty_shift_ps"]) value = duty.at(8);
    Faults faults;
    faults.duty_error_ps = 4.0 * delay_step - duty.at(8);

    Setup setup = two_dies(stuck, Faults{}, faults);
    release(setup);
    Result result;
    expect_duty_failure(tables, setup, result, "the duty error left after the move was not reported by the timing step");
    return result;
}

// Both dies train themselves on their own schedules. Each die's schedule is
// started through the library as soon as its reset is released, die A the
// time given after die B, and runs with no further software.
struct ScheduleRun {
    Setup setup;
    bool ready[2] = {};
    bool failed[2] = {};
};

ScheduleRun run_schedule(const Tables &tables, int64_t late, Result &result) {
    ScheduleRun run;
    run.setup = two_dies(tables, Faults{}, Faults{});
    Bench &bench = *run.setup.bench;
    Die *dies[2] = {run.setup.a, run.setup.b};
    run.setup.a->reset_release = run.setup.b->reset_release + late;
    bench.start();

    menip_settings settings = settings_for(tables);
    for (Die *die : {run.setup.b, run.setup.a}) {
        bench.run_until(std::max(bench.time(), die->reset_release + 50000));
        if (menip_start_schedule(&die->handle, &settings) != MENIP_PASS)
            result.fail(die->name + ": the schedule did not start");
        if (MENIP_PATTERN_SENT(bench.read(*die, MENIP_PATTERN)) != MENIP_PATTERN_MID_L)
            result.fail(die->name + ": the impedance slot does not send mid L");
    }

    int64_t limit = 200 * us;
    while (bench.time() < limit) {
        bench.run_for(us / 10);
        bool settled = true;
        for (int k = 0; k < 2; k++) {
            run.ready[k] = dies[k]->top->train_ready;
            run.failed[k] = dies[k]->top->train_fail;
            settled = settled && (run.ready[k] || run.failed[k]);
        }
        if (settled) break;
    }
    char text[160];
    std::snprintf(text, sizeof text, "die A ready %d fail %d, die B ready %d fail %d at %.1f us", run.ready[0],
                  run.failed[0], run.ready[1], run.failed[1], bench.time() * 1e-6);
    result.note(text);
    for (int k = 0; k < 2; k++) {
        if (!run.failed[k]) continue;
        uint32_t status = bench.read(*dies[k], MENIP_STATUS);
        result.note(dies[k]->name + format(": failed step %.0f, cause %.0f", MENIP_STATUS_FAILED(status),
                                           MENIP_STATUS_CAUSE(status)));
    }
    return run;
}

// Waits until both transmitters have moved on to the payload
void wait_for_payload(Bench &bench, Die &a, Die &b, Result &result) {
    for (int polls = 0; polls < 4000; polls++) {
        if (MENIP_PATTERN_SENT(bench.read(a, MENIP_PATTERN)) == MENIP_PATTERN_PAYLOAD &&
            MENIP_PATTERN_SENT(bench.read(b, MENIP_PATTERN)) == MENIP_PATTERN_PAYLOAD)
            return;
    }
    result.fail("the transmitters never moved on to the payload");
}

// The transmitters keep to their slots, so the payload is checked once both
// send it.
Result schedule(const Tables &tables) {
    Result result;
    ScheduleRun run = run_schedule(tables, 0, result);
    Die &a = *run.setup.a, &b = *run.setup.b;
    Bench &bench = *run.setup.bench;
    if (!(run.ready[0] && run.ready[1])) {
        result.fail("the schedule did not finish on both dies");
        return result;
    }
    wait_for_payload(bench, a, b, result);
    check_codes(tables, a, b, Faults{}, result);
    check_codes(tables, b, a, Faults{}, result);
    payload_errors(bench, a, b, 300, result);
    payload_errors(bench, b, a, 300, result);
    return result;
}

// Die A comes out of reset late, so its transmitter keeps to slots that lag
// die B's and each receiver sees the far pattern arrive late or leave early.
// A die may report a failed step. A die that reports READY must have every
// slicer within the specification's 15 mV of its target and must carry the
// payload, because a silent mistrim is the fault. At 8 us die A is still in
// reset, sending zero, when die B's H slicers start their trim.
Result case_late_far_die(const Tables &tables, int64_t late) {
    Result result;
    ScheduleRun run = run_schedule(tables, late, result);
    Die &a = *run.setup.a, &b = *run.setup.b;
    Bench &bench = *run.setup.bench;
    Die *dies[2] = {&a, &b};
    if (!(run.ready[0] || run.failed[0]) || !(run.ready[1] || run.failed[1])) {
        result.fail("a die neither finished nor reported a failed step");
        return result;
    }
    for (int k = 0; k < 2; k++) {
        menip_codes heard{};
        menip_read_codes(&dies[k]->handle, &heard);
        result.note(dies[k]->name + format(": worst threshold error %.1f mV", worst_threshold_error(tables, heard, Faults{})));
    }
    wait_for_payload(bench, a, b, result);
    for (int k = 0; k < 2; k++) {
        if (!run.ready[k]) continue;
        Die &receiver = *dies[k], &transmitter = *dies[1 - k];
        check_codes(tables, transmitter, receiver, Faults{}, result, 15.0);
        payload_errors(bench, transmitter, receiver, 300, result);
    }
    return result;
}

// The reset delay code samples in the middle of the closed part of the UI,
// as a corner's clock path can put it, so nothing decodes until timing is
// trained.
Tables shifted_sample(const Tables &tables) {
    Tables shifted = tables;
    double ui = tables.scalar("ui_ps");
    double closed = 0.5 * (tables.scalar("window_lo_ps") + tables.scalar("window_hi_ps") + ui);
    double instant = tables.scalar("sample_ps") + tables.list("clock_delay_ps").at(64);
    double wanted = closed;
    shifted.values["sample_ps"][0] = std::fmod(tables.scalar("sample_ps") + wanted - instant + 4 * ui, ui);
    return shifted;
}

Result case_schedule(const Tables &tables, Figures &) { return schedule(tables); }

Result case_reset_sample_outside(const Tables &tables, Figures &) {
    Tables shifted = shifted_sample(tables);
    Setup setup = two_dies(shifted, Faults{}, Faults{});
    release(setup);
    Result result = train_and_check(shifted, setup, Faults{}, true);
    return result;
}

Result case_schedule_sample_outside(const Tables &tables, Figures &) {
    Tables shifted = shifted_sample(tables);
    return schedule(shifted);
}

// Timing at eight sampling phases across the UI, with the clock trims of a
// slow corner (longer steps, a 0.45 UI window) and of a fast one (shorter
// steps, the full window)
Result case_timing_sweep(const Tables &tables, Figures &) {
    Result result;
    double ui = tables.scalar("ui_ps");
    double lo = tables.scalar("window_lo_ps"), hi = tables.scalar("window_hi_ps");
    struct Corner {
        const char *name;
        double scale;
        double width_ui;
    };
    const Corner corners[] = {{"slow", 1.25, 0.45}, {"fast", 0.8, 0.0}};
    int trained = 0, tried = 0;
    double longest = 0.0;
    for (const Corner &corner : corners) {
        for (int phase = 0; phase < 8; phase++) {
            Tables swept = tables;
            for (double &value : swept.values["clock_delay_ps"]) value *= corner.scale;
            for (double &value : swept.values["duty_shift_ps"]) value *= corner.scale;
            if (corner.width_ui > 0.0) {
                double centre = 0.5 * (lo + hi);
                swept.values["window_lo_ps"][0] = centre - 0.5 * corner.width_ui * ui;
                swept.values["window_hi_ps"][0] = centre + 0.5 * corner.width_ui * ui;
            }
            swept.values["sample_ps"][0] = phase * ui / 8.0;

            Setup setup = two_dies(swept, Faults{}, Faults{});
            release(setup);
            Result one = train_and_check(swept, setup, Faults{}, false);
            longest = std::max(longest, one.training_us);
            tried++;
            if (one.pass) {
                trained++;
                continue;
            }
            result.fail(std::string(corner.name) + format(" corner, sample at %.0f ps:", phase * ui / 8.0));
            for (const std::string &note : one.notes) result.notes.push_back("  " + note);
        }
    }
    result.note(std::to_string(trained) + " of " + std::to_string(tried) + " trained and centred" +
                format(", longest training %.1f us", longest));
    return result;
}

// Known answers of the stand-in itself, with its noise set to zero
Result case_standin_known_answers(const Tables &tables, Figures &) {
    Result result;
    Tables quiet = tables;
    quiet.values["noise_mv"][0] = 0.0;
    quiet.values["zq_offset_mv"][0] = 0.0;
    StandIn standin(quiet, Faults{}, 3);

    // garbled, short and missing tables are refused
    std::string folder = std::getenv("TMPDIR") ? std::getenv("TMPDIR") : "/tmp";
    std::string path = folder + "/menip_tables_" + std::to_string(::getpid()) + ".txt";
    auto refused = [&](const std::string &drop, const std::string &replace) {
        std::ofstream out(path);
        for (const auto &entry : tables.values) {
            if (entry.first == drop) continue;
            out << entry.first;
            for (size_t k = 0; k < entry.second.size(); k++) {
                if (entry.first == replace && k == entry.second.size() - 1)
                    out << (replace == "ui_ps" ? " 6x25" : "");
                else
                    out << " " << entry.second[k];
            }
            out << "\n";
        }
        out.close();
        bool threw = false;
        try {
            Tables::read(path);
        } catch (const std::exception &) {
            threw = true;
        }
        return threw;
    };
    if (!refused("window_hi_ps", "")) result.fail("a table without window_hi_ps was read");
    if (!refused("", "clock_delay_ps")) result.fail("a clock_delay_ps of 127 values was read");
    if (!refused("", "threshold_l3_mv")) result.fail("a threshold_l3_mv of 127 values was read");
    if (!refused("", "ui_ps")) result.fail("a garbled ui_ps was read");
    std::remove(path.c_str());

    // comparator: the pull-up code either side of the resistor
    const auto &pullup = tables.list("zq_pullup_ohm");
    double resistor = tables.scalar("zq_resistor_ohm");
    int weak = 0;
    while (weak < 63 && pullup[weak + 1] > resistor) weak++;
    Codes codes;
    codes.zp = weak;
    bool vote_weak = standin.zq_vote(codes);
    codes.zp = weak + 1;
    bool vote_strong = standin.zq_vote(codes);
    if (vote_weak || !vote_strong) result.fail("pull-up votes at the resistor are not 0 below and 1 above");

    // levels and slicers
    if (standin.pair_difference(WIRE_ONE, WIRE_ZERO) != tables.scalar("level_plus_mv") ||
        standin.pair_difference(WIRE_ZERO, WIRE_ONE) != tables.scalar("level_minus_mv") ||
        standin.pair_difference(WIRE_MID, WIRE_ZERO) != tables.scalar("target_h_mv") ||
        standin.pair_difference(WIRE_ZERO, WIRE_MID) != -std::fabs(tables.scalar("target_l_mv")))
        result.fail("pair differences differ from the levels");
    int mid = trim_codes / 2;
    double threshold = standin.threshold_h(0, 0, mid);
    if (!standin.slicer_h(0, 0, mid, threshold + 0.5) || standin.slicer_h(0, 0, mid, threshold - 0.5))
        result.fail("H slicer decides on the wrong side of its threshold");
    threshold = standin.threshold_l(0, 0, mid);
    if (!standin.slicer_l(0, 0, mid, -threshold - 0.5) || standin.slicer_l(0, 0, mid, -threshold + 0.5))
        result.fail("L slicer decides on the wrong side of its threshold");

    // sampling instant: mean of many jittered draws
    double ui = tables.scalar("ui_ps");
    codes.dl = 64;
    codes.dc = 3;
    double even = 0.0, odd = 0.0;
    for (int draw = 0; draw < 2000; draw++) {
        SamplePoint point = standin.sample(0, codes);
        even += point.whole * ui + point.fraction_ps;
        point = standin.sample(1, codes);
        odd += point.whole * ui + point.fraction_ps;
    }
    double expected = tables.scalar("sample_ps") + tables.list("clock_delay_ps")[64];
    double shift = tables.list("duty_shift_ps")[3];
    if (std::fabs(even / 2000 - expected) > 1.0 || std::fabs(odd / 2000 - expected - shift) > 1.0)
        result.fail(format("sampling instants %.1f and %.1f ps, expected %.1f and %.1f ps", even / 2000, odd / 2000,
                           expected, expected + shift));

    // decisions of a known pattern, at the window centre and at the UI edge
    Link link;
    auto symbol = [](int64_t index) { return static_cast<int>(mix(index) % 3) - 1; };
    for (int64_t index = 0; index < 600; index++) {
        WireState state[Link::wires] = {};
        state[0] = symbol(index) > 0 ? WIRE_ONE : WIRE_ZERO;
        state[1] = symbol(index) < 0 ? WIRE_ONE : WIRE_ZERO;
        link.transmit(state);
    }
    auto errors_at = [&](double instant) {
        Tables placed = quiet;
        const auto &delay = tables.list("clock_delay_ps");
        placed.values["sample_ps"][0] = instant - delay[64];
        placed.values["duty_shift_ps"] = std::vector<double>(16, 0.0);
        StandIn at(placed, Faults{}, 5);
        for (int pair = 0; pair < 4; pair++) {
            for (int phase = 0; phase < 4; phase++) {
                codes.trim_h[pair][phase] = codes.trim_l[pair][phase] = trim_codes / 2;
            }
        }
        int wrong = 0;
        PhaseCount count;
        for (int64_t word = 10; word < 60; word++) {
            uint8_t high[4], low[4];
            decide_word(at, link, codes, word, 0, high, low, count);
            for (int bit = 0; bit < 8; bit++) {
                int64_t whole = static_cast<int64_t>(std::floor(instant / ui));
                int expected_symbol = symbol(8 * word + bit + whole - Link::latency_ui);
                if (((high[0] >> bit) & 1) != (expected_symbol > 0) || ((low[0] >> bit) & 1) != (expected_symbol < 0))
                    wrong++;
            }
        }
        return wrong;
    };
    double centre = 0.5 * (tables.scalar("window_lo_ps") + tables.scalar("window_hi_ps"));
    int centred = errors_at(3 * ui + centre), edge = errors_at(3 * ui + 1.0);
    result.note("decisions wrong of 400: " + std::to_string(centred) + " at the window centre, " +
                std::to_string(edge) + " at the UI edge");
    if (centred != 0) result.fail("decisions wrong at the window centre");
    if (edge < 100) result.fail("too few wrong decisions at the UI edge");
    return result;
}

struct Case {
    std::string name;
    std::function<Result(const Tables &, Figures &)> run;
};

std::vector<Case> all_cases() {
    std::vector<Case> cases = {
        {"standin_known_answers", case_standin_known_answers},
        {"nominal_both_ways", case_nominal},
        {"map_rows", case_map_rows},
        {"steps_alone", case_steps_alone},
        {"impedance_at_threshold", case_impedance_at_threshold},
        {"comparator_stuck_low", case_stuck_low},
        {"comparator_stuck_high", case_stuck_high},
        {"impedance_retry_after_timeout", case_impedance_retry},
        {"trim_registers", case_trim_registers},
        {"trim_beyond_high", case_trim_beyond_high},
        {"trim_beyond_low", case_trim_beyond_low},
    };
    for (int state = 0; state < 8; state++) {
        cases.push_back({"divider_start_" + std::to_string(state),
                         [state](const Tables &tables, Figures &) { return divider_start(tables, state); }});
    }
    cases.push_back({"divider_slip_in_scan", case_divider_slip});
    cases.push_back({"late_start_retry", case_late_start_retry});
    cases.push_back({"untrimmed_edge", case_untrimmed_edge});
    cases.push_back({"timing_pattern_late", case_timing_pattern_late});
    cases.push_back({"timing_sweep", case_timing_sweep});
    cases.push_back({"duty_inside", case_duty_inside});
    cases.push_back({"duty_beyond", case_duty_beyond});
    cases.push_back({"duty_trim_stuck", case_duty_trim_stuck});
    cases.push_back({"reset_sample_outside_window", case_reset_sample_outside});
    cases.push_back({"schedule_both_dies", case_schedule});
    cases.push_back({"schedule_sample_outside_window", case_schedule_sample_outside});
    for (int64_t late : {200000, 500000, 1000000, 2000000, 8000000}) {
        cases.push_back({"late_far_die_" + std::to_string(late / 1000) + "_ns",
                         [late](const Tables &tables, Figures &) { return case_late_far_die(tables, late); }});
    }
    return cases;
}

// -----------------------------------------------------------------------------
// Training run
// -----------------------------------------------------------------------------

const std::set<std::string> trained_names = {"zp",  "zn",  "rzn", "th",  "tl",  "th0", "th1", "th2",
                                             "th3", "tl0", "tl1", "tl2", "tl3", "dc",  "dl"};

int training_run(const Tables &tables, const std::string &tables_path, const std::string &codes_in,
                 const std::string &codes_out, const std::string &trace) {
    std::ifstream in(codes_in);
    if (!in) {
        std::cerr << "train: cannot read " << codes_in << "\n";
        return 2;
    }
    std::vector<std::string> bench_lines;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::string name;
        if (!(fields >> name) || name[0] == '#') continue;
        if (!trained_names.count(name)) bench_lines.push_back(line);
    }

    Setup setup = two_dies(tables, Faults{}, Faults{});
    if (!trace.empty()) setup.bench->trace_to(trace, *setup.b);
    setup.bench->start();
    setup.bench->run_until(setup.b->reset_release + 100000);

    menip_link links[2] = {{&setup.b->handle, &setup.a->handle}, {&setup.a->handle, &setup.b->handle}};
    menip_settings settings = settings_for(tables);
    menip_report report;
    enum menip_outcome outcome = menip_train(links, 2, &settings, &report);
    uint64_t cycles = setup.b->core_cycles;

    const menip_step order[] = {MENIP_STEP_IMPEDANCE, MENIP_STEP_TRIM, MENIP_STEP_TIMING, MENIP_STEP_ALIGN,
                                MENIP_STEP_PRBS};
    for (menip_step step : order) {
        std::cout << "step " << menip_step_name(step) << ": " << menip_outcome_name(report.step_outcome[step]);
        if (report.attempts[step] > 1) std::cout << " after " << report.attempts[step] << " attempts";
        std::cout << "\n";
    }
    menip_codes sent{}, heard{};
    menip_read_codes(&setup.a->handle, &sent);
    menip_read_codes(&setup.b->handle, &heard);

    // A failed training still leaves the impedance codes when their step
    // passed, so the driver can be judged on its own.
    if (outcome != MENIP_PASS) {
        std::cout << "training failed: " << describe(report) << "\n";
        if (report.step_outcome[MENIP_STEP_IMPEDANCE] != MENIP_PASS) return 1;
        std::ofstream out(codes_out);
        out << "# Impedance codes only: training failed after its impedance step passed,\n"
            << "# written by bench/logic/train.tcl from " << tables_path << ".\n\n";
        char text[96];
        std::snprintf(text, sizeof text, "%-20s %u\n%-20s %u\n%-20s %u\n", "zp", sent.zp, "zn", sent.zn, "rzn",
                      heard.rzn);
        out << text;
        return 1;
    }
    std::printf("training_us = %.2f\n", cycles / 100.0);
    setup.bench->run_for(us);

    std::ofstream out(codes_out);
    if (!out) {
        std::cerr << "train: cannot write " << codes_out << "\n";
        return 2;
    }
    out << "# Codes found by the training library and the logic on the stand-in,\n"
        << "# written by bench/logic/train.tcl from " << tables_path << ".\n"
        << "# Bench lines are copied from " << codes_in << ".\n\n";
    auto row = [&](const std::string &name, unsigned value) {
        char text[64];
        std::snprintf(text, sizeof text, "%-20s %u\n", name.c_str(), value);
        out << text;
    };
    row("zp", sent.zp);
    row("zn", sent.zn);
    row("rzn", heard.rzn);
    for (int k = 0; k < 4; k++) row("th" + std::to_string(k), heard.trim_h[0][k]);
    for (int k = 0; k < 4; k++) row("tl" + std::to_string(k), heard.trim_l[0][k]);
    row("dc", heard.dc);
    row("dl", heard.dl);
    for (const std::string &bench_line : bench_lines) out << bench_line << "\n";
    if (!out) return 2;
    std::cout << "codes written to " << codes_out << "\n";
    return 0;
}

// -----------------------------------------------------------------------------
// Cases run
// -----------------------------------------------------------------------------

int cases_run(const Tables &tables, const std::string &only) {
    Figures figures;
    std::vector<std::string> failed;
    int run = 0;
    for (const Case &entry : all_cases()) {
        if (!only.empty() && entry.name != only) continue;
        Result result;
        try {
            result = entry.run(tables, figures);
        } catch (const std::exception &error) {
            result.fail(std::string("exception: ") + error.what());
        }
        run++;
        std::cout << "case " << entry.name << ": " << (result.pass ? "pass" : "FAIL") << "\n";
        for (const std::string &note : result.notes) std::cout << "    " << note << "\n";
        if (!result.pass) failed.push_back(entry.name);
        std::cout.flush();
    }
    if (run == 0) {
        std::cerr << "no case named " << only << "\n";
        return 2;
    }
    for (const std::string &name : failed) std::cout << "failed case: " << name << "\n";
    std::cout << "cases = " << run << "\n";
    std::cout << "failures = " << failed.size() << "\n";
    std::cout << "map_rows = " << figures.map_rows << "\n";
    std::cout << "unreachable_trim_flagged = " << figures.unreachable_trim_flagged << "\n";
    return 0;
}

}  // namespace

// -----------------------------------------------------------------------------
// Entry
// -----------------------------------------------------------------------------

int main(int argc, char **argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    auto usage = []() {
        std::cerr << "usage: menip_logic_bench cases TABLES [CASE]\n"
                  << "       menip_logic_bench train TABLES CODES_IN CODES_OUT [TRACE]\n";
        return 2;
    };
    if (args.size() < 2) return usage();

    Tables tables;
    try {
        tables = Tables::read(args[1]);
    } catch (const std::exception &error) {
        std::cerr << "menip_logic_bench: " << error.what() << "\n";
        return 2;
    }

    try {
        if (args[0] == "cases" && args.size() <= 3) return cases_run(tables, args.size() == 3 ? args[2] : "");
        if (args[0] == "train" && (args.size() == 4 || args.size() == 5))
            return training_run(tables, args[1], args[2], args[3], args.size() == 5 ? args[4] : "");
    } catch (const std::exception &error) {
        std::cerr << "menip_logic_bench: " << error.what() << "\n";
        return 2;
    }
    return usage();
}
