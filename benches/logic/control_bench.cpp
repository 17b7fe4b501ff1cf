#include <cmath>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <string>

#include "Vceres_control.h"
#include "verilated.h"

namespace {

const double VREF1 = 1.2;
const double VREF2 = VREF1 / 4;
const double LSB = VREF1 / 128;
const double GAIN = 0.67;            // top-plate attenuation, the same on both ports

enum class Mode { random, zeros, ones, alternate, level };

struct Segment {
    Mode mode;
    const char *name;
    int hold;                        // edges with RST_N low; 0 is a pulse inside one low phase
    int edges;                       // edges after the release
    double start;                    // level in LSB above VREF1/4 at the release edge
    double step;                     // LSB an edge
};

// Ramp levels sit an odd number of 36ths of an LSB off every transition, so no decision is a tie.
const Segment PLAN[] = {
    {Mode::random, "random", 3, 401, 0, 0},
    {Mode::zeros, "zeros", 2, 61, 0, 0},
    {Mode::ones, "ones", 4, 62, 0, 0},
    {Mode::alternate, "alternate", 2, 83, 0, 0},
    {Mode::level, "dc", 2, 40, -3.5, 0},
    {Mode::level, "dc", 3, 41, 0.5, 0},
    {Mode::level, "dc", 2, 42, 31.5, 0},
    {Mode::level, "dc", 0, 40, 32.5, 0},
    {Mode::level, "dc", 2, 40, 63.5, 0},
    {Mode::level, "dc", 2, 43, 64.5, 0},
    {Mode::level, "dc", 2, 40, 95.5, 0},
    {Mode::level, "dc", 3, 40, 96.5, 0},
    {Mode::level, "dc", 2, 41, 126.5, 0},
    {Mode::level, "dc", 2, 40, 127.5, 0},
    {Mode::level, "dc", 2, 40, 131.5, 0},
    {Mode::level, "ramp", 2, 430, -6.0 + 1.0 / 36, 1.0 / 3},
    {Mode::level, "ramp", 3, 640, 134.0 + 1.0 / 36, -2.0 / 9},
    {Mode::level, "ramp", 2, 1250, -3.0 + 1.0 / 36, 1.0 / 9},
    {Mode::random, "random", 0, 37, 0, 0},
    {Mode::random, "random", 2, 1003, 0, 0},
};

uint32_t state = 0x2545f491u;

uint32_t next_random() {
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
}

int bit(uint32_t word, int index) { return (word >> index) & 1; }

std::string bits(uint32_t word, int width) {
    std::string text;
    for (int index = width - 1; index >= 0; --index) text += bit(word, index) ? '1' : '0';
    return text;
}

// COMPARATOR STAND-IN
// Port voltages are taken against VCM, from the outputs that the control holds during the low phase.
struct Converter {
    double held[3] = {0, 0, 0};
    int last_trk = 0b111;

    double top_plate(const Vceres_control &control, int channel) const {
        if (bit(control.trk, channel)) return 0;
        double bottoms = VREF1 * (bit(control.msb, channel) / 2.0 + bit(control.lsb, channel) / 4.0);
        return GAIN * (VREF1 / 4 + bottoms - held[channel]);
    }

    // A port mux with no path or two paths on gives no decision.
    bool port_two(const Vceres_control &control, int channel, double &voltage) const {
        int paths = (control.sel >> 3 * channel) & 0b111;
        if (paths == 0b001) voltage = 0;
        else if (paths == 0b010) voltage = -GAIN * VREF2 * control.d2u / 32;
        else if (paths == 0b100) voltage = -GAIN * VREF2 * control.d2d / 32;
        else return false;
        return true;
    }

    void sample(const Vceres_control &control, double level) {
        for (int channel = 0; channel < 3; ++channel)
            if (bit(last_trk, channel) && !bit(control.trk, channel)) held[channel] = level;
        last_trk = control.trk;
    }
};

double level_at(const Segment &segment, int edge) {
    return VREF1 / 4 + LSB * (segment.start + segment.step * edge);
}

}  // namespace

int main(int argc, char **argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: %s TRACE\n", argv[0]);
        return 2;
    }
    std::FILE *trace = std::fopen(argv[1], "w");
    if (!trace) {
        std::perror(argv[1]);
        return 2;
    }

    auto context = std::make_unique<VerilatedContext>();
    auto control = std::make_unique<Vceres_control>(context.get());
    Converter converter;
    int edge = 0;
    uint32_t cmp = 0;

    // One clock: low phase with the comparators' evaluation and any reset change, then the rising edge.
    auto clock = [&](const Segment &segment, int rst_n, bool pulse, int since_release, double level) {
        control->clk = 0;
        control->eval();

        uint32_t decided = 0;
        for (int channel = 0; channel < 3; ++channel) {
            int value = bit(cmp, channel);
            if (bit(control->cen, channel)) {
                double port_1 = converter.top_plate(*control, channel), port_2 = 0;
                switch (segment.mode) {
                case Mode::zeros: value = 0; break;
                case Mode::ones: value = 1; break;
                case Mode::alternate: value = !value; break;
                case Mode::level: value = converter.port_two(*control, channel, port_2) && port_1 > port_2; break;
                case Mode::random: break;
                }
            }
            decided |= value << channel;
        }
        // Random decisions change at every edge, so the control must ignore them where it should.
        cmp = segment.mode == Mode::random ? next_random() & 0b111 : decided;

        if (pulse) {
            control->rst_n = 0;
            control->eval();
        }
        control->rst_n = rst_n;
        control->cmp = cmp;
        control->eval();

        control->clk = 1;
        control->eval();
        ++edge;
        converter.sample(*control, level);

        const char *reset = !rst_n ? "0" : pulse ? "p" : "1";
        char vin[32] = "-";
        if (segment.mode == Mode::level && since_release >= 0) std::snprintf(vin, sizeof vin, "%.9f", level);
        std::fprintf(trace, "e %d %s %s %d %s %s %s %s %s %s %s %s %s %s %s %s\n", edge, segment.name, reset, cmp,
                     vin, bits(control->trk, 3).c_str(), bits(control->msb, 3).c_str(),
                     bits(control->lsb, 3).c_str(), bits(control->hpre, 3).c_str(), bits(control->pre, 2).c_str(),
                     bits(control->d2u, 5).c_str(), bits(control->d2d, 5).c_str(), bits(control->sel, 9).c_str(),
                     bits(control->cen, 3).c_str(), bits(control->dout, 7).c_str(),
                     bits(control->dvalid, 1).c_str());
    };

    // START-UP BEFORE ANY RESET
    const Segment start = {Mode::zeros, "start", 0, 2, 0, 0};
    control->rst_n = 1;
    for (int count = 0; count < start.edges; ++count) clock(start, 1, false, -1, 0);

    // SEGMENTS, EACH FROM ITS OWN RESET
    for (const Segment &segment : PLAN) {
        for (int count = 0; count < segment.hold; ++count)
            clock(segment, 0, false, -1, level_at(segment, 0));
        for (int count = 0; count < segment.edges; ++count)
            clock(segment, 1, count == 0 && segment.hold == 0, count, level_at(segment, count));
    }

    control->final();
    std::fprintf(trace, "end %d\n", edge);
    return std::fclose(trace) == 0 ? 0 : 1;
}
