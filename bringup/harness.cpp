// ==============================================================================
// harness.cpp                 Bring-up code run against the model in Verilator
// ==============================================================================

#include "Vharness_top.h"
#include "verilated.h"

#include "bringup.h"

#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

namespace {

// ------------------------------------------------------------------------------
// Constants, times in fs
// ------------------------------------------------------------------------------

constexpr uint64_t MICROSECOND    = 1000000000ULL;
constexpr uint64_t QUARTER        = 625000000ULL;
constexpr uint64_t REF_PERIOD     = 20000000ULL;
constexpr uint64_t RESET_TIME     = 500000000ULL;
constexpr int      COUNT_CYCLES   = 100;
constexpr int      COUNT_SLACK    = 1;
constexpr double   LOCK_LIMIT_US  = 25.0;
constexpr double   REFERENCE_MHZ  = 50.0;
constexpr double   REF_SECONDS    = 20e-9;
constexpr double   SLOW_SCALE     = 0.3;
constexpr double   FAST_SCALE     = 4.0;
constexpr double   STALL_SCALE    = 1e-4;
constexpr unsigned WRITE_HOLD_US  = 5;

// ------------------------------------------------------------------------------
// Model, two-wire controller and checks
// ------------------------------------------------------------------------------

class Bench {
public:
    Bench(VerilatedContext *context, const std::string &name)
        : context_(context), top_(new Vharness_top{context}), name_(name)
    {
        top_->rstn          = 0;
        top_->scl           = 1;
        top_->sda_drive_low = 0;
        top_->tune_scale    = 1.0;
        top_->divclk_stop   = 0;
    }

    ~Bench() { top_->final(); }

    Vharness_top *top() { return top_.get(); }

    // simulation

    uint64_t now() const { return context_->time(); }

    void run_until(uint64_t end)
    {
        for (;;) {
            top_->eval();
            watch();
            if (context_->gotFinish()) {
                std::fprintf(stderr, "model finished at %.3f us\n", double(now()) / MICROSECOND);
                std::exit(3);
            }
            if (!top_->eventsPending() || top_->nextTimeSlot() > end) {
                context_->time(end);
                return;
            }
            context_->time(top_->nextTimeSlot());
        }
    }

    void run_us(double span) { run_until(now() + uint64_t(span * MICROSECOND)); }

    void reset()
    {
        started_   = false;
        starting_  = false;
        top_->rstn = 0;
        run_until(now() + RESET_TIME);
        top_->rstn = 1;
        run_us(1.0);
    }

    // Vco edges over COUNT_CYCLES reference cycles, which must be N times
    // COUNT_CYCLES within one edge when the loop is locked.
    long count_edges()
    {
        uint64_t first = top_->vco_edges;
        run_until(now() + COUNT_CYCLES * REF_PERIOD);
        return long(top_->vco_edges - first);
    }

    // lock watch, from the last start written

    double lock_us() const
    {
        return lock_seen_ ? double(lock_time_ - start_time_) / MICROSECOND : -1.0;
    }

    bool lock_seen() const { return lock_seen_; }
    int  lock_falls() const { return lock_falls_; }

    // Settings held back until start has cleared lock, so the model never
    // sees its vco step with lock high.
    void scale_at_start(double scale) { pending_scale_ = scale; }
    void stop_at_start() { pending_stop_ = true; }
    void stop_at_release() { stop_release_ = true; }

    // two-wire controller at 400 kHz

    int write(uint8_t address, const uint8_t *data, unsigned count)
    {
        int nacks = 0;
        bus_start();
        nacks += !send_byte(BRINGUP_ADDRESS << 1);
        nacks += !send_byte(address);
        for (unsigned i = 0; i < count; i++) {
            bool start = address + i == BRINGUP_REG_CTRL && (data[i] & BRINGUP_CTRL_START);
            if (start) starting_ = true;
            nacks += !send_byte(data[i]);
            if (start) mark_start();
        }
        bus_stop();
        return nacks;
    }

    int read(uint8_t address, uint8_t *data, unsigned count)
    {
        int nacks = 0;
        bus_start();
        nacks += !send_byte(BRINGUP_ADDRESS << 1);
        nacks += !send_byte(address);
        bus_restart();
        nacks += !send_byte((BRINGUP_ADDRESS << 1) | 1);
        for (unsigned i = 0; i < count; i++) data[i] = receive_byte(i + 1 == count);
        bus_stop();
        return nacks;
    }

    // checks

    void check(bool ok, const std::string &what)
    {
        checks_++;
        if (!ok) {
            failures_++;
            std::printf("FAIL %s: %s\n", name_.c_str(), what.c_str());
        }
    }

    void figure(const std::string &name, double value)
    {
        std::printf("figure %s_%s = %.4f\n", name_.c_str(), name.c_str(), value);
    }

    void report(const bringup_report &report)
    {
        char text[200];
        bringup_describe(&report, text, sizeof text);
        std::printf("report %s: %s\n", name_.c_str(), text);
    }

    void finish()
    {
        check(top_->assert_failures == 0,
              std::to_string(top_->assert_failures) + " model assertions");
        std::printf("assert_failures = %d\n", top_->assert_failures);
        std::printf("checks = %d\n", checks_);
        std::printf("failures = %d\n", failures_);
    }

private:
    void quarter() { run_until(now() + QUARTER); }

    void bus_start()
    {
        top_->sda_drive_low = 0;
        top_->scl = 1;
        quarter();
        top_->sda_drive_low = 1;
        quarter();
        top_->scl = 0;
        quarter();
    }

    void bus_restart()
    {
        top_->scl = 1;
        quarter();
        bus_start();
    }

    void bus_stop()
    {
        top_->sda_drive_low = 1;
        quarter();
        top_->scl = 1;
        quarter();
        top_->sda_drive_low = 0;
        quarter();
    }

    bool send_byte(uint8_t value)
    {
        bool acked;
        for (int i = 7; i >= 0; i--) {
            top_->sda_drive_low = !((value >> i) & 1);
            quarter();
            top_->scl = 1;
            quarter();
            quarter();
            top_->scl = 0;
            byte_end_ = now();
            quarter();
        }

        // acknowledge bit
        top_->sda_drive_low = 0;
        quarter();
        top_->scl = 1;
        quarter();
        acked = !top_->sda;
        quarter();
        top_->scl = 0;
        quarter();
        return acked;
    }

    uint8_t receive_byte(bool last)
    {
        uint8_t value = 0;
        top_->sda_drive_low = 0;
        for (int i = 7; i >= 0; i--) {
            quarter();
            top_->scl = 1;
            quarter();
            value |= uint8_t(top_->sda ? 1 : 0) << i;
            quarter();
            top_->scl = 0;
            if (i > 0) quarter();
        }

        // acknowledge, none after the last byte
        top_->sda_drive_low = !last;
        quarter();
        quarter();
        top_->scl = 1;
        quarter();
        quarter();
        top_->scl = 0;
        quarter();
        top_->sda_drive_low = 0;
        return value;
    }

    // Lock time runs from the falling scl edge of the start byte's last
    // bit, as in the model bench.
    void mark_start()
    {
        start_time_  = byte_end_;
        lock_seen_   = false;
        lock_falls_  = 0;
        started_     = true;
    }

    void watch()
    {
        // The logic restarts as the start byte is taken in, before its
        // acknowledge, so held settings are released from the byte's first
        // bit on, as soon as lock is low.
        bool lock = top_->lock;
        if (starting_ && !lock) {
            if (pending_scale_ > 0.0) {
                top_->tune_scale = pending_scale_;
                pending_scale_   = 0.0;
            }
            if (pending_stop_) {
                top_->divclk_stop = 1;
                pending_stop_     = false;
            }
        }

        // The vco is also slowed ten thousand times, because with no divclk
        // the pump drives vctrl without bound and the vco's edges would
        // swamp the run.
        if (started_ && stop_release_ && top_->pfd_en && !pfd_last_) {
            top_->divclk_stop = 1;
            top_->tune_scale  = STALL_SCALE;
            stop_release_     = false;
        }
        pfd_last_ = top_->pfd_en;

        if (lock && !lock_last_ && started_ && !lock_seen_) {
            lock_seen_ = true;
            lock_time_ = now();
        }
        if (!lock && lock_last_ && lock_seen_) lock_falls_++;
        lock_last_ = lock;
    }

    VerilatedContext              *context_;
    std::unique_ptr<Vharness_top>  top_;
    std::string                    name_;
    int                            checks_        = 0;
    int                            failures_      = 0;
    uint64_t                       byte_end_      = 0;
    uint64_t                       start_time_    = 0;
    uint64_t                       lock_time_     = 0;
    bool                           started_       = false;
    bool                           starting_      = false;
    bool                           lock_seen_     = false;
    bool                           lock_last_     = false;
    bool                           pfd_last_      = false;
    int                            lock_falls_    = 0;
    double                         pending_scale_ = 0.0;
    bool                           pending_stop_  = false;
    bool                           stop_release_  = false;
};

// ------------------------------------------------------------------------------
// Host hooks of the bring-up code
// ------------------------------------------------------------------------------

int host_write(void *context, uint8_t address, const uint8_t *data, unsigned count)
{
    return static_cast<Bench *>(context)->write(address, data, count);
}

int host_read(void *context, uint8_t address, uint8_t *data, unsigned count)
{
    return static_cast<Bench *>(context)->read(address, data, count);
}

void host_wait(void *context, unsigned microseconds)
{
    static_cast<Bench *>(context)->run_us(microseconds);
}

bringup_host host_of(Bench &bench)
{
    bringup_host host;
    host.context = &bench;
    host.write   = host_write;
    host.read    = host_read;
    host.wait_us = host_wait;
    return host;
}

std::string text(const char *format, ...) __attribute__((format(printf, 1, 2)));

std::string text(const char *format, ...)
{
    char buffer[240];
    va_list arguments;
    va_start(arguments, format);
    std::vsnprintf(buffer, sizeof buffer, format, arguments);
    va_end(arguments);
    return buffer;
}

// Frequency of one band at vcal_mid from the parameter file, interpolated
// on table set A as the model does, or -1 when the file lacks it.
double table_frequency(const std::string &file, int band)
{
    std::ifstream input(file);
    std::string line, key;
    std::vector<double> volts, hertz;
    double vcal_mid = -1.0;
    unsigned k = 0;

    while (std::getline(input, line)) {
        std::istringstream words(line);
        if (!(words >> key)) continue;
        if (key == "vcal_mid") {
            words >> vcal_mid;
        } else if (key == "tune_a") {
            int row_band;
            double vctrl, hz;
            if (words >> row_band >> vctrl >> hz && row_band == band) {
                volts.push_back(vctrl);
                hertz.push_back(hz);
            }
        }
    }
    if (!(vcal_mid > 0.0) || volts.size() < 2) return -1.0;
    while (k < volts.size() - 2 && vcal_mid > volts[k + 1]) k++;
    return hertz[k] + (hertz[k + 1] - hertz[k]) * (vcal_mid - volts[k]) / (volts[k + 1] - volts[k]);
}

// ------------------------------------------------------------------------------
// Checks shared by the cases
// ------------------------------------------------------------------------------

// A lock reported by the code, held on the pins, read back right, and at
// N times 50 MHz in the model's own vco count.
void check_locked(Bench &bench, const bringup_settings &settings, const bringup_report &report,
                  const std::string &label)
{
    Vharness_top *top = bench.top();
    unsigned n = 2 * settings.p + settings.s;
    long edges;

    bench.check(report.result == BRINGUP_OK,
                text("%s: code reports %s", label.c_str(), bringup_result_name(report.result)));
    bench.check(report.p == settings.p && report.s == settings.s,
                text("%s: P %u S %u read back for %u and %u", label.c_str(), report.p, report.s,
                     settings.p, settings.s));
    bench.check(report.band == top->band && report.code == top->code,
                text("%s: band %u code %u read back where the logic holds %u and %u",
                     label.c_str(), report.band, report.code, top->band, top->code));
    bench.check(top->p == settings.p && top->s == settings.s,
                text("%s: P %u S %u applied", label.c_str(), top->p, top->s));
    bench.check(bench.lock_seen() && bench.lock_us() <= LOCK_LIMIT_US,
                text("%s: lock after %.2f us", label.c_str(), bench.lock_us()));
    bench.check(top->lock && bench.lock_falls() == 0,
                text("%s: lock fell %d times", label.c_str(), bench.lock_falls()));
    bench.check(report.polls <= settings.polls,
                text("%s: %u polls", label.c_str(), report.polls));

    edges = bench.count_edges();
    bench.check(std::labs(edges - long(n) * COUNT_CYCLES) <= COUNT_SLACK,
                text("%s: %ld vco edges in %d reference cycles at N = %u", label.c_str(), edges,
                     COUNT_CYCLES, n));
    bench.figure(label + "_mhz", edges * REFERENCE_MHZ / COUNT_CYCLES);
}

void check_failed(Bench &bench, const bringup_settings &settings, const bringup_report &report,
                  bringup_result result, unsigned error, const std::string &label)
{
    Vharness_top *top = bench.top();
    bench.check(report.result == result,
                text("%s: code reports %s", label.c_str(), bringup_result_name(report.result)));
    bench.check(report.error_code == error,
                text("%s: error code %u read where %u is due", label.c_str(), report.error_code,
                     error));
    bench.check(!bench.lock_seen() && !top->lock,
                text("%s: lock after a failed calibration", label.c_str()));
    if (result == BRINGUP_CALIBRATION_ERROR)
        bench.check(!top->pfd_en, text("%s: loop released after an error", label.c_str()));
    bench.check(report.polls <= settings.polls,
                text("%s: %u polls", label.c_str(), report.polls));
}

// ------------------------------------------------------------------------------
// Cases
// ------------------------------------------------------------------------------

void case_channel(Bench &bench, unsigned n)
{
    bringup_host     host = host_of(bench);
    bringup_settings settings;
    bringup_report   report;

    bench.reset();
    bringup_defaults(&settings);
    bench.check(bringup_channel(&settings, n) == 0, text("channel %u refused", n));
    bringup_run(&host, &settings, &report);
    bench.report(report);
    check_locked(bench, settings, report, "locked");
    bench.figure("lock_us", bench.lock_us());
    bench.figure("band", report.band);
    bench.figure("code", report.code);
}

// Held in reset, the logic keeps band 4 and presets vctrl to vcal_mid, so
// the vco runs at the parameter file's band 4 frequency at vcal_mid. The
// edge count must read that, and half of it with the vco scaled by 0.5.
void case_edge_count(Bench &bench, const std::string &params)
{
    double hz = table_frequency(params, 4);

    bench.check(hz > 0.0, "no band 4 rows or vcal_mid in the parameter file");
    bench.run_us(5.0);
    for (double scale : {1.0, 0.5}) {
        double expected = hz * scale * COUNT_CYCLES * REF_SECONDS;
        long   edges;
        bench.top()->tune_scale = scale;
        bench.run_us(1.0);
        edges = bench.count_edges();
        bench.check(std::fabs(edges - expected) <= COUNT_SLACK,
                    text("%ld vco edges in %d reference cycles against %.1f at scale %.1f",
                         edges, COUNT_CYCLES, expected, scale));
        bench.figure(scale == 1.0 ? "full_mhz" : "half_mhz", edges * REFERENCE_MHZ / COUNT_CYCLES);
    }
    bench.figure("table_mhz", hz / 1e6);
}

// A vco far too slow for N = 16, then far too fast for N = 8: the search
// ends outside every band.
void case_failed_calibration(Bench &bench)
{
    bringup_host     host = host_of(bench);
    bringup_settings settings;
    bringup_report   report;

    bench.reset();
    bringup_defaults(&settings);
    bringup_channel(&settings, 16);
    bench.scale_at_start(SLOW_SCALE);
    bringup_run(&host, &settings, &report);
    bench.report(report);
    check_failed(bench, settings, report, BRINGUP_CALIBRATION_ERROR, 2, "slow");

    bench.reset();
    bringup_channel(&settings, 8);
    bench.scale_at_start(FAST_SCALE);
    bringup_run(&host, &settings, &report);
    bench.report(report);
    check_failed(bench, settings, report, BRINGUP_CALIBRATION_ERROR, 2, "fast");
}

// No divclk from the start: the logic's count times out with error code 4.
// No divclk once the loop is released: no error is due, and the code's
// polls end by their count.
void case_no_divclk(Bench &bench)
{
    bringup_host     host = host_of(bench);
    bringup_settings settings;
    bringup_report   report;

    bench.reset();
    bringup_defaults(&settings);
    bench.stop_at_start();
    bringup_run(&host, &settings, &report);
    bench.report(report);
    check_failed(bench, settings, report, BRINGUP_CALIBRATION_ERROR, 4, "count");
    bench.figure("count_polls", report.polls);

    bench.top()->divclk_stop = 0;
    bench.top()->tune_scale  = 1.0;
    bench.reset();
    bench.stop_at_release();
    bringup_run(&host, &settings, &report);
    bench.report(report);
    check_failed(bench, settings, report, BRINGUP_NO_LOCK, 0, "release");
    bench.check(report.polls == settings.polls,
                text("release: polls ended after %u of %u", report.polls, settings.polls));
    bench.check((report.status & 0x87) == BRINGUP_STATUS_DONE,
                text("release: STATUS reads 0x%02X", report.status));
    bench.figure("release_polls", report.polls);
}

// P = 6, S = 4 to P = 4, S = 0 passes through S = 4 with P = 4, which is
// illegal, if DIVP acts at once.
void case_locked_write(Bench &bench)
{
    bringup_host     host = host_of(bench);
    bringup_settings settings, changed;
    bringup_report   report, held;
    Vharness_top    *top = bench.top();
    unsigned         band, code;
    long             edges;

    bench.reset();
    bringup_defaults(&settings);
    settings.p = 6;
    settings.s = 4;
    bringup_run(&host, &settings, &report);
    bench.report(report);
    check_locked(bench, settings, report, "first");
    band = top->band;
    code = top->code;

    changed   = settings;
    changed.p = 4;
    changed.s = 0;
    bench.check(bringup_program(&host, &changed) == BRINGUP_OK, "program while locked");
    bench.run_us(WRITE_HOLD_US);
    bench.check(bringup_read_back(&host, &held) == BRINGUP_OK, "read back while locked");
    bench.check(held.p == 4 && held.s == 0,
                text("DIVP and DIVS read %u and %u after the write", held.p, held.s));
    bench.check(top->p == 6 && top->s == 4 && top->band == band && top->code == code,
                text("P %u S %u band %u code %u moved while locked", top->p, top->s, top->band,
                     top->code));
    bench.check(top->lock && bench.lock_falls() == 0, "lock lost on the write");
    edges = bench.count_edges();
    bench.check(std::labs(edges - 16L * COUNT_CYCLES) <= COUNT_SLACK,
                text("%ld vco edges in %d reference cycles after the write", edges, COUNT_CYCLES));
    bench.figure("held_mhz", edges * REFERENCE_MHZ / COUNT_CYCLES);

    bringup_start(&host, &changed, &report);
    bench.report(report);
    check_locked(bench, changed, report, "second");
}

// The band that the search chose is written as the starting band, then the
// end band on the far side of it, which cannot reach the target.
void case_start_band(Bench &bench)
{
    bringup_host     host = host_of(bench);
    bringup_settings settings;
    bringup_report   report;
    unsigned         band;
    double           search_us;

    bench.reset();
    bringup_defaults(&settings);
    bringup_run(&host, &settings, &report);
    bench.report(report);
    check_locked(bench, settings, report, "search");
    band      = report.band;
    search_us = bench.lock_us();
    bench.figure("search_lock_us", search_us);

    settings.start_band = band;
    bringup_run(&host, &settings, &report);
    bench.report(report);
    check_locked(bench, settings, report, "kept");
    bench.check(report.band == band, text("band %u kept where %u was written", report.band, band));
    bench.check(bench.lock_us() < search_us - 4.0,
                text("lock after %.2f us from the starting band against %.2f us", bench.lock_us(),
                     search_us));
    bench.figure("kept_lock_us", bench.lock_us());

    settings.start_band = band >= 4 ? 0 : 7;
    bringup_run(&host, &settings, &report);
    bench.report(report);
    check_locked(bench, settings, report, "dropped");
    bench.check(report.band == band,
                text("band %u after starting band %u, where the search chose %u", report.band,
                     settings.start_band, band));
    bench.figure("dropped_lock_us", bench.lock_us());
}

}  // namespace

// ------------------------------------------------------------------------------
// Run
// ------------------------------------------------------------------------------

int main(int argc, char **argv)
{
    std::unique_ptr<VerilatedContext> context{new VerilatedContext};
    std::string name, params;
    const char *argument;

    context->commandArgs(argc, argv);
    argument = context->commandArgsPlusMatch("case=");
    if (!argument || std::string(argument).size() <= 6) {
        std::fprintf(stderr, "no +case=NAME\n");
        return 2;
    }
    name = std::string(argument).substr(6);
    params = context->commandArgsPlusMatch("params=");
    if (params.size() <= 8) {
        std::fprintf(stderr, "no +params=FILE\n");
        return 2;
    }
    params = params.substr(8);

    Bench bench(context.get(), name);
    std::printf("case %s\n", name.c_str());

    if (name.rfind("channel_", 0) == 0) {
        unsigned n = unsigned(std::atoi(name.c_str() + 8));
        if (name != "channel_" + std::to_string(n) || n < 8 || n > 16) {
            std::fprintf(stderr, "unknown case %s\n", name.c_str());
            return 2;
        }
        case_channel(bench, n);
    } else if (name == "edge_count") {
        case_edge_count(bench, params);
    } else if (name == "failed_calibration") {
        case_failed_calibration(bench);
    } else if (name == "no_divclk") {
        case_no_divclk(bench);
    } else if (name == "locked_write") {
        case_locked_write(bench);
    } else if (name == "start_band") {
        case_start_band(bench);
    } else {
        std::fprintf(stderr, "unknown case %s\n", name.c_str());
        return 2;
    }

    bench.finish();
    return 0;
}
