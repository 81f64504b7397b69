// =============================================================================
// bench.cpp        Logic bench: dies, clocks and register access
// =============================================================================

#include "bench.h"

#include <algorithm>
#include <stdexcept>

namespace {

constexpr int64_t tick_ps = 50000;

}  // namespace

// -----------------------------------------------------------------------------
// Port helpers
// -----------------------------------------------------------------------------

uint32_t wide_bits(const VlWide<4> &word, int low, int width) {
    uint32_t value = 0;
    for (int bit = 0; bit < width; bit++) {
        int index = low + bit;
        if ((word[index / 32] >> (index % 32)) & 1u) value |= 1u << bit;
    }
    return value;
}

Codes read_port_codes(Die &die) {
    Vmenip_logic &top = *die.top;
    Codes codes;
    codes.zp = top.zq_zp;
    codes.zn = top.zq_zn;
    codes.zq_mid = top.zq_select;
    for (int pair = 0; pair < 4; pair++) {
        for (int phase = 0; phase < 4; phase++) {
            int low = trim_bits * (4 * pair + phase);
            codes.trim_h[pair][phase] = static_cast<int>(wide_bits(top.th, low, trim_bits));
            codes.trim_l[pair][phase] = static_cast<int>(wide_bits(top.tl, low, trim_bits));
        }
    }
    codes.dc = top.dc;
    codes.dl = top.dl;
    return codes;
}

// -----------------------------------------------------------------------------
// Set-up
// -----------------------------------------------------------------------------

Bench::Bench(const Tables &tables_, uint64_t seed_)
    : context(std::make_unique<VerilatedContext>()), tables(tables_), seed(seed_) {
    context->debug(0);
}

Bench::~Bench() {
    if (trace) std::fclose(trace);
    for (auto &die : dies) die->top->final();
}

static uint32_t read_hook(void *context, uint32_t address);
static void write_hook(void *context, uint32_t address, uint32_t value);

Die &Bench::add_die(const std::string &name, const Faults &faults, int64_t core_period) {
    if (core_period % 4) throw std::runtime_error("core period must divide by 4");
    auto die = std::make_unique<Die>();
    die->name = name;
    die->top = std::make_unique<Vmenip_logic>(context.get(), name.c_str());
    die->standin = std::make_unique<StandIn>(tables, faults, seed + 7919u * dies.size());
    die->core_period = core_period;
    die->far = die.get();
    die->bench = this;
    die->handle.read = read_hook;
    die->handle.write = write_hook;
    die->handle.context = die.get();
    dies.push_back(std::move(die));
    return *dies.back();
}

void Bench::connect(Die &receiver, Die &transmitter) { receiver.far = &transmitter; }

// Inputs at rest and resets asserted; the first core edge comes a quarter
// period in, so nothing moves at time 0.
void Bench::start() {
    for (auto &pointer : dies) {
        Die &die = *pointer;
        Vmenip_logic &top = *die.top;
        top.clk = 0;
        top.rst_n = 0;
        top.tx_clk200 = 0;
        top.rx_clk200 = 0;
        top.rx_clk100 = die.clk100_half ? 1 : 0;
        top.psel = top.penable = top.pwrite = 0;
        top.paddr = 0;
        top.pwdata = 0;
        top.zq_vote = 0;
        top.rx_high = top.rx_low = 0;
        for (int k = 0; k < 3; k++) top.tx_payload[k] = 0;
        die.next_core = die.core_phase + die.core_period / 4;
        die.next_tx = die.next_core;
        die.next_rx = die.far->core_phase + die.far->core_period / 4 + die.rx_offset;
        die.next_reset = die.reset_release;
        top.eval();
    }
    now = 0;
    next_tick = tick_ps;
}

void Bench::trace_to(const std::string &path, Die &die) {
    trace = std::fopen(path.c_str(), "w");
    if (!trace) throw std::runtime_error("cannot write " + path);
    traced = &die;
    std::fprintf(trace, "%9s %4s %5s %5s %4s %3s", "time_us", "step", "zq_zp", "zq_zn", "dl", "dc");
    for (int k = 0; k < 4; k++) std::fprintf(trace, " th%d", k);
    for (int k = 0; k < 4; k++) std::fprintf(trace, " tl%d", k);
    for (int k = 0; k < 4; k++) std::fprintf(trace, " decided%d", k);
    for (int k = 0; k < 4; k++) std::fprintf(trace, " errors%d", k);
    std::fprintf(trace, "\n");
}

// -----------------------------------------------------------------------------
// Time line
// -----------------------------------------------------------------------------

void Bench::eval(Die &die) {
    die.top->eval();
    settle(die);
}

// The comparator decides on the rising edge of its clock and holds its vote
void Bench::settle(Die &die) {
    bool clock = die.top->zq_clock;
    if (clock && !die.zq_clock_last) {
        Codes codes = read_port_codes(die);
        die.top->zq_vote = die.standin->zq_vote(codes) ? 1 : 0;
        die.top->eval();
    }
    die.zq_clock_last = clock;
}

// Every clock of a die that moves at this instant moves in one evaluation, so
// flops of different domains see each other's values from before the edge.
void Bench::edges(Die &die) {
    Vmenip_logic &top = *die.top;
    bool core = die.next_core == now, tx = die.next_tx == now, rx = die.next_rx == now;
    bool reset = die.next_reset == now;
    if (!core && !tx && !rx && !reset) return;

    bool core_rising = false, tx_rising = false, rx_rising = false, clk100_rising = false;
    if (core) {
        top.clk = !top.clk;
        core_rising = top.clk;
        die.next_core += die.core_period / 2;
    }
    if (tx) {
        top.tx_clk200 = !top.tx_clk200;
        tx_rising = top.tx_clk200;
        die.next_tx += die.core_period / 4;
    }
    if (rx) {
        top.rx_clk200 = !top.rx_clk200;
        rx_rising = top.rx_clk200;
        if (rx_rising) {
            bool level = ((die.rx_edges + die.clk100_half) & 1) == 0;
            clk100_rising = level && !top.rx_clk100;
            top.rx_clk100 = level;
            die.rx_edges++;
        }
        die.next_rx += die.far->core_period / 4;
    }
    if (reset) {
        top.rst_n = 1;
        die.next_reset = never;
    }
    eval(die);

    if (core_rising) after_core(die);
    if (tx_rising) after_tx(die);
    if (clk100_rising && die.record_payload && top.rx_valid) {
        Payload word{top.rx_payload[0], top.rx_payload[1], top.rx_payload[2]};
        die.payload_received.push_back(word);
    }
    if (rx && !rx_rising) after_rx_fall(die);
}

void Bench::after_core(Die &die) {
    Vmenip_logic &top = *die.top;
    if (top.rst_n) die.core_cycles++;
    if (die.payload_source) {
        Payload word = die.payload_source(die.payload_index++);
        for (int k = 0; k < 3; k++) top.tx_payload[k] = word[k];
        if (die.record_payload) die.payload_sent.push_back(word);
        eval(die);
    }
}

// bit 8w + i is wire w in UI i
void Bench::after_tx(Die &die) {
    Vmenip_logic &top = *die.top;
    for (int ui = 0; ui < 8; ui++) {
        WireState state[Link::wires];
        std::array<uint8_t, 8> record{};
        for (int wire = 0; wire < Link::wires; wire++) {
            bool bit = (top.tx_word >> (8 * wire + ui)) & 1u;
            bool mid = (top.tx_mid >> wire) & 1u;
            state[wire] = mid ? WIRE_MID : (bit ? WIRE_ONE : WIRE_ZERO);
            record[wire] = state[wire];
        }
        die.link.transmit(state);
        if (die.record_wires) die.wires_sent.push_back(record);
    }
}

// A new word goes on rx_high and rx_low at the falling edge, half a period
// ahead of its capture.
void Bench::after_rx_fall(Die &die) {
    Vmenip_logic &top = *die.top;
    Codes codes = read_port_codes(die);
    uint8_t high[4], low[4];
    decide_word(*die.standin, die.far->link, codes, die.rx_words++, die.offset_ui, high, low, die.counts);
    uint32_t high_word = 0, low_word = 0;
    for (int pair = 0; pair < 4; pair++) {
        high_word |= static_cast<uint32_t>(high[pair]) << (8 * pair);
        low_word |= static_cast<uint32_t>(low[pair]) << (8 * pair);
    }
    top.rx_high = high_word;
    top.rx_low = low_word;
    eval(die);
}

void Bench::run_until(int64_t time) {
    while (true) {
        int64_t next = next_tick;
        for (auto &die : dies)
            next = std::min({next, die->next_core, die->next_tx, die->next_rx, die->next_reset});
        if (next > time) break;
        now = next;
        for (auto &die : dies) edges(*die);
        if (next_tick == now) tick();
    }
    now = time;
}

void Bench::tick() {
    next_tick += tick_ps;
    if (on_tick) on_tick();
    if (!trace || !traced) return;

    Die &die = *traced;
    Vmenip_logic &top = *die.top;
    std::fprintf(trace, "%9.3f %4u %5u %5u %4u %3u", now * 1e-6, die.last_status & 7u,
                 static_cast<unsigned>(top.zq_zp), static_cast<unsigned>(top.zq_zn),
                 static_cast<unsigned>(top.dl), static_cast<unsigned>(top.dc));
    for (int k = 0; k < 4; k++) std::fprintf(trace, " %u", wide_bits(top.th, trim_bits * k, trim_bits));
    for (int k = 0; k < 4; k++) std::fprintf(trace, " %u", wide_bits(top.tl, trim_bits * k, trim_bits));
    for (int k = 0; k < 4; k++) std::fprintf(trace, " %llu", static_cast<unsigned long long>(die.counts.decided[k]));
    for (int k = 0; k < 4; k++) std::fprintf(trace, " %llu", static_cast<unsigned long long>(die.counts.errors[k]));
    std::fprintf(trace, "\n");
    die.counts = PhaseCount{};
}

// -----------------------------------------------------------------------------
// APB master
// -----------------------------------------------------------------------------

// Runs up to and through the die's next rising core edge
void Bench::wait_core_edge(Die &die) {
    int64_t rising = die.top->clk ? die.next_core + die.core_period / 2 : die.next_core;
    run_until(rising);
}

uint32_t Bench::read(Die &die, uint32_t address) {
    Vmenip_logic &top = *die.top;
    wait_core_edge(die);
    top.psel = 1;
    top.penable = 0;
    top.pwrite = 0;
    top.paddr = address;
    eval(die);

    wait_core_edge(die);
    top.penable = 1;
    eval(die);

    // sampled just ahead of the edge that ends the access
    int64_t rising = top.clk ? die.next_core + die.core_period / 2 : die.next_core;
    run_until(rising - 1);
    uint32_t value = top.prdata;
    wait_core_edge(die);
    top.psel = 0;
    top.penable = 0;
    eval(die);

    if (address == 0x04) die.last_status = value;
    if (after_read && !in_access) {
        in_access = true;
        after_read(die, address, value);
        in_access = false;
    }
    return value;
}

void Bench::write(Die &die, uint32_t address, uint32_t value) {
    Vmenip_logic &top = *die.top;
    wait_core_edge(die);
    top.psel = 1;
    top.penable = 0;
    top.pwrite = 1;
    top.paddr = address;
    top.pwdata = value;
    eval(die);

    wait_core_edge(die);
    top.penable = 1;
    eval(die);

    wait_core_edge(die);
    top.psel = 0;
    top.penable = 0;
    top.pwrite = 0;
    eval(die);
}

static uint32_t read_hook(void *context, uint32_t address) {
    Die *die = static_cast<Die *>(context);
    return die->bench->read(*die, address);
}

static void write_hook(void *context, uint32_t address, uint32_t value) {
    Die *die = static_cast<Die *>(context);
    die->bench->write(*die, address, value);
}
