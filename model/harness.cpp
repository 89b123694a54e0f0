#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <ctime>
#include <memory>
#include <random>
#include <string>

#include "Vpetwake_model.h"
#include "verilated.h"

namespace {

// Bit rate and the time from enable to the first valid bit, as the specification states them.
constexpr double BIT_RATE = 200e3;
constexpr double VALID_AFTER_ENABLE = 5e-6;
constexpr int POWER_DOWN_SAMPLES = 8;

struct Count {
    long errors = 0;
    long false_ones = 0;  // data high on a 0 bit

    void add(bool sent, bool received) {
        if (sent == received) return;
        ++errors;
        if (received) ++false_ones;
    }
};

// The model decides every sample twice, with the offset at + and at - 3 sigma, so one run counts both.
struct Counts {
    Count plus;
    Count minus;
};

struct Options {
    long steady_bits = -1;
    long wakeups = -1;
    long bit_seed = -1;
    double if_hz = -1.0;  // IF gain only
};

[[noreturn]] void usage(const char* message) {
    std::fprintf(stderr, "petwake_model: %s\n", message);
    std::fprintf(stderr, "usage: petwake_model --steady-bits N --wakeups N --bit-seed S +name=value ...\n");
    std::fprintf(stderr, "       petwake_model --if-hz F +name=value ...\n");
    std::exit(2);
}

long count_argument(const char* text) {
    char* end = nullptr;
    long value = std::strtol(text, &end, 10);
    if (*text == '\0' || *end != '\0' || value < 0) usage("counts and seeds are non-negative integers");
    return value;
}

Options parse(int argc, char** argv) {
    Options options;
    for (int i = 1; i < argc; ++i) {
        std::string name = argv[i];
        if (name.rfind("+", 0) == 0) continue;
        if (i + 1 >= argc) usage("an option lacks its value");
        if (name == "--steady-bits") options.steady_bits = count_argument(argv[++i]);
        else if (name == "--wakeups") options.wakeups = count_argument(argv[++i]);
        else if (name == "--bit-seed") options.bit_seed = count_argument(argv[++i]);
        else if (name == "--if-hz") {
            char* end = nullptr;
            options.if_hz = std::strtod(argv[++i], &end);
            if (*end != '\0' || !(options.if_hz > 0.0)) usage("--if-hz takes a positive frequency");
        }
        else usage(("unknown option " + name).c_str());
    }
    if (options.if_hz > 0.0) {
        if (options.steady_bits >= 0 || options.wakeups >= 0 || options.bit_seed >= 0) usage("--if-hz runs alone");
        return options;
    }
    if (options.steady_bits < 0 || options.wakeups < 0 || options.bit_seed < 0) usage("an option is missing");
    return options;
}

class Chain {
  public:
    explicit Chain(VerilatedContext* context) : model_(new Vpetwake_model(context)) {
        model_->clk = 0;
        model_->en = 0;
        model_->rf_on = 0;
        model_->eval();
    }

    ~Chain() { model_->final(); }

    // Time of the sample that the next rising edge takes
    double next_time() const { return model_->time_s + model_->period_s; }

    void sample(bool enable, bool rf) {
        model_->en = enable;
        model_->rf_on = rf;
        model_->clk = 1;
        model_->eval();
        model_->clk = 0;
        model_->eval();
        ++samples_;
    }

    double time() const { return model_->time_s; }
    double if_v() const { return model_->if_v; }
    double rf_level() const { return model_->rf_level_v; }
    bool data_plus() const { return model_->data_plus; }
    bool data_minus() const { return model_->data_minus; }
    std::uint64_t samples() const { return samples_; }

  private:
    std::unique_ptr<Vpetwake_model> model_;
    std::uint64_t samples_ = 0;
};

void power_down(Chain& chain) {
    for (int i = 0; i < POWER_DOWN_SAMPLES; ++i) chain.sample(false, false);
}

// STEADY BITS
// Bits run from the enable edge. Each is read at the first sample at or after its centre, and those centred
// after the valid time are counted.
void compare(Counts& counts, const Chain& chain, bool sent) {
    counts.plus.add(sent, chain.data_plus());
    counts.minus.add(sent, chain.data_minus());
}

Counts steady(Chain& chain, std::mt19937_64& pattern, long bits) {
    const double bit_time = 1.0 / BIT_RATE;
    power_down(chain);
    const double enable_time = chain.next_time();
    const long first_counted = static_cast<long>(std::ceil(VALID_AFTER_ENABLE / bit_time - 0.5));

    Counts count;
    for (long index = 0; index < first_counted + bits; ++index) {
        const bool value = pattern() >> 63;
        const double centre = enable_time + (static_cast<double>(index) + 0.5) * bit_time;
        const double end = enable_time + static_cast<double>(index + 1) * bit_time;

        while (chain.next_time() < centre) chain.sample(true, value);
        chain.sample(true, value);
        if (index >= first_counted) compare(count, chain, value);
        while (chain.next_time() < end) chain.sample(true, value);
    }
    return count;
}

// WAKE-UPS
// Each wake-up starts from power-down. The first bit is centred on the valid time, and the bit before it
// is random too, so the chain's memory of it reaches the first decision.
Counts wakeups(Chain& chain, std::mt19937_64& pattern, long count) {
    const double bit_time = 1.0 / BIT_RATE;
    Counts result;
    for (long w = 0; w < count; ++w) {
        power_down(chain);
        const double enable_time = chain.next_time();
        const double first_start = VALID_AFTER_ENABLE - 0.5 * bit_time;
        const bool before = pattern() >> 63;
        const bool first = pattern() >> 63;

        while (chain.next_time() - enable_time < VALID_AFTER_ENABLE) {
            const bool value = (chain.next_time() - enable_time) < first_start ? before : first;
            chain.sample(true, value);
        }
        chain.sample(true, first);
        compare(result, chain, first);
    }
    return result;
}

// IF GAIN
// A steady tone from settled bias. The IF4 component at if_hz over the window, against the tone at the
// sampler input. The window holds thousands of IF cycles, so leakage and noise stay far below 0.1 dB.
constexpr double GAIN_SETTLE = 10e-6;
constexpr double GAIN_WINDOW = 40e-6;

double if_gain_db(Chain& chain, double if_hz) {
    power_down(chain);
    const double enable_time = chain.next_time();
    while (chain.next_time() - enable_time < GAIN_SETTLE) chain.sample(true, true);

    double in_phase = 0.0;
    double quadrature = 0.0;
    long samples = 0;
    while (chain.next_time() - enable_time < GAIN_SETTLE + GAIN_WINDOW) {
        chain.sample(true, true);
        const double angle = 2.0 * M_PI * if_hz * chain.time();
        in_phase += chain.if_v() * std::cos(angle);
        quadrature += chain.if_v() * std::sin(angle);
        ++samples;
    }
    const double amplitude = 2.0 * std::hypot(in_phase, quadrature) / static_cast<double>(samples);
    if (!(chain.rf_level() > 0.0) || !(amplitude > 0.0)) {
        std::fprintf(stderr, "petwake_model: no IF gain without a tone and an IF output\n");
        std::exit(1);
    }
    return 20.0 * std::log10(amplitude / chain.rf_level());
}

}  // namespace

int main(int argc, char** argv) {
    const Options options = parse(argc, argv);
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);

    if (options.if_hz > 0.0) {
        Chain chain(context.get());
        std::printf("if_hz = %.6g\n", options.if_hz);
        std::printf("if_gain_db = %.3f\n", if_gain_db(chain, options.if_hz));
        return 0;
    }

    const std::clock_t start = std::clock();
    Counts steady_count;
    Counts wake_count;
    std::uint64_t samples = 0;
    {
        Chain chain(context.get());
        std::mt19937_64 pattern(static_cast<std::uint64_t>(options.bit_seed));
        steady_count = steady(chain, pattern, options.steady_bits);
        wake_count = wakeups(chain, pattern, options.wakeups);
        samples = chain.samples();
    }
    const double cpu = static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC;

    const struct {
        const char* sign;
        const Count& steady;
        const Count& wake;
    } signs[] = {{"plus", steady_count.plus, wake_count.plus}, {"minus", steady_count.minus, wake_count.minus}};
    for (const auto& sign : signs) {
        std::printf("steady_errors_%s = %ld\n", sign.sign, sign.steady.errors);
        std::printf("steady_false_ones_%s = %ld\n", sign.sign, sign.steady.false_ones);
        std::printf("wake_errors_%s = %ld\n", sign.sign, sign.wake.errors);
        std::printf("wake_false_ones_%s = %ld\n", sign.sign, sign.wake.false_ones);
    }
    std::printf("steady_bits = %ld\n", options.steady_bits);
    std::printf("wake_bits = %ld\n", options.wakeups);
    std::printf("samples = %llu\n", static_cast<unsigned long long>(samples));
    std::printf("cpu_s = %.2f\n", cpu);
    return 0;
}
