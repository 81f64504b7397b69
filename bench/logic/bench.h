// =============================================================================
// bench.h        Logic bench: dies, clocks and register access
// =============================================================================

#pragma once

#include "Vmenip_logic.h"
#include "standin.h"
#include "verilated.h"

extern "C" {
#include "menip_train.h"
}

#include <array>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <memory>
#include <string>
#include <vector>

using Payload = std::array<uint32_t, 3>;

constexpr int64_t never = INT64_MAX / 4;

// -----------------------------------------------------------------------------
// Die: one logic instance with its own analog stand-in
// -----------------------------------------------------------------------------

struct Die {
    std::string name;
    std::unique_ptr<Vmenip_logic> top;
    std::unique_ptr<StandIn> standin;
    Link link;                 // this die's transmitted UIs
    Die *far = nullptr;        // die whose transmitter this receiver hears
    menip_die handle{};
    class Bench *bench = nullptr;

    // clocks, in ps
    int64_t core_period = 10000;
    int64_t core_phase = 0;
    int64_t rx_offset = 1300;  // receive word clock after the far transmit clock
    int64_t reset_release = 20000;
    int offset_ui = 0;         // divider start state and slips, even
    int clk100_half = 0;       // which receive word starts a clk100 period

    // edge times and counts
    int64_t next_core = 0, next_tx = 0, next_rx = 0, next_reset = 0;
    int64_t rx_edges = 0, rx_words = 0;
    uint64_t core_cycles = 0;
    bool zq_clock_last = false;

    // transmit payload and what came back
    std::function<Payload(uint64_t)> payload_source;
    uint64_t payload_index = 0;
    std::vector<Payload> payload_sent;
    std::vector<Payload> payload_received;
    bool record_payload = false;
    bool record_wires = false;
    std::vector<std::array<uint8_t, 8>> wires_sent;

    PhaseCount counts;
    uint32_t last_status = 0;
};

// -----------------------------------------------------------------------------
// Bench: the dies on one time line
// -----------------------------------------------------------------------------

class Bench {
public:
    Bench(const Tables &tables, uint64_t seed);
    ~Bench();

    Die &add_die(const std::string &name, const Faults &faults, int64_t core_period);
    void connect(Die &receiver, Die &transmitter);  // receiver hears transmitter
    void start();                                    // clocks at time 0, resets asserted

    void run_until(int64_t time);
    void run_for(int64_t duration) { run_until(now + duration); }
    int64_t time() const { return now; }

    uint32_t read(Die &die, uint32_t address);
    void write(Die &die, uint32_t address, uint32_t value);

    // hooks of a case: after every register read, and every trace tick
    std::function<void(Die &, uint32_t, uint32_t)> after_read;
    std::function<void()> on_tick;

    // trace of one die every tick
    void trace_to(const std::string &path, Die &die);

    // the context must outlive the models
    std::unique_ptr<VerilatedContext> context;
    std::vector<std::unique_ptr<Die>> dies;
    const Tables &tables;

private:
    void edges(Die &die);
    void after_core(Die &die);
    void after_tx(Die &die);
    void after_rx_fall(Die &die);
    void eval(Die &die);
    void settle(Die &die);
    void wait_core_edge(Die &die);
    void tick();

    uint64_t seed;
    int64_t now = 0;
    int64_t next_tick = 0;
    bool in_access = false;
    FILE *trace = nullptr;
    Die *traced = nullptr;
};

// -----------------------------------------------------------------------------
// Port helpers
// -----------------------------------------------------------------------------

uint32_t wide_bits(const VlWide<4> &word, int low, int width);
Codes read_port_codes(Die &die);
