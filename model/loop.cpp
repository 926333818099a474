#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <deque>
#include <limits>
#include <queue>
#include <stdexcept>

#include "Vjc_logic.h"
#include "analog.hpp"
#include "verilated.h"
#include "verilated_syms.h"

namespace jc::model {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();
const double missing = std::numeric_limits<double>::quiet_NaN();

enum class EventKind { pump_up, pump_dn, pfd_reset, div_rise, div_fall, bias_ready, ldo_ready, vco_start, disturb };

struct Event {
    double time;
    std::uint64_t order;
    EventKind kind;
    int value;
    std::uint64_t power;  // power-up generation the event belongs to
    double amount = 0.0;  // disturbance current
};

struct Later {
    bool operator()(const Event& a, const Event& b) const {
        return a.time > b.time || (a.time == b.time && a.order > b.order);
    }
};

struct Write {
    double time;
    unsigned addr;
    unsigned data;
};

struct Modulation {
    double start;
    double amplitude;
    double frequency;
};

}  // namespace

// scenario

Scenario& Scenario::write(double t, unsigned addr, unsigned data) {
    actions_.push_back({Action::Kind::write, t, addr, data, 0.0, 0.0});
    return *this;
}

Scenario& Scenario::phase_step(double t, double delay) {
    actions_.push_back({Action::Kind::phase_step, t, 0, 0, delay, 0.0});
    return *this;
}

Scenario& Scenario::modulate(double t, double amplitude, double frequency) {
    actions_.push_back({Action::Kind::modulate, t, 0, 0, amplitude, frequency});
    return *this;
}

Scenario& Scenario::run_until(double t) {
    actions_.push_back({Action::Kind::run, t, 0, 0, 0.0, 0.0});
    return *this;
}

// oscillator tuning from the tables

namespace {

struct Tuning {
    Curve code_level;            // DAC code to static vfine, through the ladder's levels
    std::vector<Curve> bands;    // vfine to frequency, per band
    double kprop = 0.0;
    double kprop_frequency = 0.0;

    explicit Tuning(const Params& params) : code_level(dac_code_axis(), params.dac_levels) {
        for (const auto& table : params.osc_band) bands.emplace_back(params.osc_vfine, table);
        kprop = params.osc_kprop;
        kprop_frequency = bands.at(static_cast<std::size_t>(params.osc_kprop_band)).value(code_level.value(128.0));
    }

    // The varactor's share of the tank scales its frequency gain with f cubed.
    double kprop_at(double f) const {
        const double ratio = f / kprop_frequency;
        return kprop * ratio * ratio * ratio;
    }
};

double mean_pump(const Params& params) { return 0.5 * (params.pump_up + params.pump_dn); }

}  // namespace

std::uint32_t word_for(double f, double f_ref) {
    return static_cast<std::uint32_t>(std::lround(f / f_ref * 65536.0));
}

double band_frequency(const Params& params, int band, double code) {
    if (band < 0 || band >= band_count) throw std::runtime_error("band_frequency: no band " + std::to_string(band));
    const Tuning tuning(params);
    return tuning.bands[static_cast<std::size_t>(band)].value(tuning.code_level.value(code));
}

Presets nominal_presets(const Params& params, double f) {
    const Tuning tuning(params);
    Presets presets;
    double best = never;
    for (int band = 0; band < band_count; ++band) {
        const double code = tuning.code_level.inverse(tuning.bands[static_cast<std::size_t>(band)].inverse(f));
        if (std::abs(code - 128.0) < best) {
            best = std::abs(code - 128.0);
            presets.band = band;
            presets.code = code;
        }
    }
    presets.icp = 4;
    presets.word = word_for(f, params.f_ref);

    const double n = presets.word / 65536.0;
    const double vfine = tuning.code_level.value(presets.code);
    const double k_code = tuning.bands[static_cast<std::size_t>(presets.band)].slope(vfine) *
                          tuning.code_level.slope(presets.code);
    const double f_c = tuning.kprop_at(f) * params.rp * mean_pump(params) / (2.0 * M_PI * n);
    const double full_scale = 2.0 * M_PI * params.f_ref * params.tdc_qfb / (0.5 * (params.tdc_up + params.tdc_dn));
    const double target = 2.0 * M_PI * (f_c / 8.0) * full_scale * n * f_c / params.f_ref;
    double miss_best = never;
    for (int m = 1; m <= 7; ++m)
        for (int g = 0; g <= 7; ++g) {
            const double miss = std::abs(std::log(m * std::ldexp(1.0, g - 10) * k_code / target));
            if (miss < miss_best) {
                miss_best = miss;
                presets.m = m;
                presets.g = g;
            }
        }
    return presets;
}

// the loop

struct Loop::State {
    Params params;
    Tuning tuning;
    double t_ref_period;

    VerilatedContext context;
    std::unique_ptr<Vjc_logic> logic;
    const std::uint32_t* mash_word = nullptr;
    const std::uint8_t* mash_integer = nullptr;

    // analog nodes
    PropFilter prop;
    DacFilter dac;
    Integrator tdc;
    double t = 0.0;

    // start-up
    bool preset_start = false;
    bool bias_ready = false;
    bool ldo_on = false;
    bool vreg_ready = false;
    bool vco_starting = false;
    bool osc_running = false;
    double t_ldo_on = -never;
    std::uint64_t power = 0;

    // oscillator and divider
    double phase = 0.0;          // oscillator cycles since the last internal divider edge
    int count_current = 28;
    double division_current = 28.0;
    double division_next = 28.0;
    int ended_count = 0;
    double ended_division = 0.0;
    double t_div_last = -never;
    double quantization = 0.0;

    // PFD and pumps
    bool pfd_up = false, pfd_dn = false;
    bool pump_up = false, pump_dn = false;
    bool cancel_window = false;  // clk_ref low, the cancel DAC on vp
    double extra_current = 0.0;
    int bit = 0;

    // logic pins as last seen
    Pins pins{};
    double locked_at = -1.0;
    bool reset_pending = false;
    long release_half = 5;          // rst_n rises on this falling reference edge
    std::deque<double> resets;

    // reference
    long half = 2;  // next reference edge at half T/2; even is rising
    std::vector<std::pair<double, double>> steps;
    std::vector<Modulation> modulations;

    std::deque<Write> writes;
    std::priority_queue<Event, std::vector<Event>, Later> queue;
    std::uint64_t order = 0;
    std::uint64_t event_count = 0;

    struct Pending {
        bool valid = false;
        double t_div, error, corrected, freq, target;
    } pending;

    std::vector<CycleRecord> records;
    std::vector<DividerPeriod> periods;

    explicit State(const Params& p)
        : params(p), tuning(p), t_ref_period(1.0 / p.f_ref),
          logic(std::make_unique<Vjc_logic>(&context, "jc_logic")), prop(p.rp, p.cp, p.rr, p.cr),
          dac(p.dac_pole1, p.dac_pole2, DacReference{p.dac_ref_level, p.dac_ref_poles, p.dac_ref_residues}) {
        find_modulator();
        tdc.v = p.vcm;
        logic->re = 0;
        logic->we = 0;
        logic->addr = reg::code;
        logic->clk_ref = 0;
        logic->clk_div = 0;
        logic->tdc_bit = 0;
    }

    // The word and integer flag at the modulator's input give the division that each P stands for.
    // Only jc_mash11 makes them public (jc_logic.vlt); an inlined module's scope has no defname.
    void find_modulator() {
        const VerilatedScopeNameMap* scopes = context.scopeNameMap();
        if (scopes)
            for (const auto& entry : *scopes) {
                const VerilatedScope* scope = entry.second;
                VerilatedVar* word = scope->varFind("word");
                VerilatedVar* integer = scope->varFind("integer_mode");
                if (!word || !integer) continue;
                if (mash_word) throw std::runtime_error("jc_logic holds more than one jc_mash11");
                mash_word = static_cast<const std::uint32_t*>(word->datap());
                mash_integer = static_cast<const std::uint8_t*>(integer->datap());
            }
        if (!mash_word)
            throw std::runtime_error("no jc_mash11 with public word and integer_mode found in the Verilated jc_logic");
    }

    double modulator_division() const {
        const std::uint32_t word = *mash_word & 0x1fffffu;
        return *mash_integer & 1u ? static_cast<double>(word >> 16) : word / 65536.0;
    }

    // reference edges

    double reference_delay(double nominal) const {
        double delay = 0.0;
        for (const auto& step : steps)
            if (step.first <= nominal) delay += step.second;
        const Modulation* active = nullptr;
        for (const auto& modulation : modulations)
            if (modulation.start <= nominal) active = &modulation;
        if (active && active->amplitude != 0.0)
            delay += active->amplitude * std::sin(2.0 * M_PI * active->frequency * (nominal - active->start));
        return delay;
    }

    double reference_time(long index) const {
        const double nominal = 0.5 * static_cast<double>(index) * t_ref_period;
        return nominal + reference_delay(nominal);
    }

    double next_rising_reference() const { return reference_time(half % 2 == 0 ? half : half + 1); }

    // analog

    // en_pump low holds the PFD in reset, which stops both pumps; R_p alone then holds vp at vcm.
    bool pumps_on() const { return pins.en_pump && bias_ready; }

    // While both pumps are on for the reset overlap, each puts its fitted charge at zero phase offset,
    // which holds the overlap's mismatch and the switches' charge injection.
    bool overlap() const { return pump_up && pump_dn && params.pfd_reset > 0.0; }

    // Each side of the pump stops beyond its output range, where its current has fallen to half. The
    // cancel DAC's units are charges over the half period that clk_ref is low, and track the pump's
    // trim.
    double prop_current() const {
        if (!bias_ready) return extra_current;
        const double scale = (4.0 + pins.icp) / 8.0;
        double current = 0.0;
        if (pumps_on()) {
            const bool up = pump_up && prop.vp < params.pump_vp_high;
            const bool dn = pump_dn && prop.vp > params.pump_vp_low;
            current = overlap() ? params.pump_q0 / params.pfd_reset
                                : (up ? params.pump_up : 0.0) - (dn ? params.pump_dn : 0.0);
        }
        if (cancel_window) {
            const int units = pins.cancel & 0x3f;
            const double unit = (pins.cancel & 0x40) ? -params.cancel_sink : params.cancel_source;
            current += (units * unit + params.cancel_zero) / (0.5 * t_ref_period);
        }
        return scale * current + extra_current;
    }

    // Time within span at which a side of the pump that is on carries vp to the end of its range, or
    // span when it stays inside, so that the side stops there and not at the next event.
    double range_horizon(double span) const {
        if (!pumps_on() || overlap() || span <= 0.0) return span;
        const double current = prop_current();
        const double end = prop.vp_after(span, current);
        const bool up_out = pump_up && prop.vp < params.pump_vp_high && end >= params.pump_vp_high;
        const bool dn_out = pump_dn && prop.vp > params.pump_vp_low && end <= params.pump_vp_low;
        if (!up_out && !dn_out) return span;
        const double limit = up_out ? params.pump_vp_high : params.pump_vp_low;
        const double sign = up_out ? 1.0 : -1.0;
        double inside = 0.0, outside = span;
        for (int i = 0; i < 40; ++i) {
            const double middle = 0.5 * (inside + outside);
            (sign * (prop.vp_after(middle, current) - limit) >= 0.0 ? outside : inside) = middle;
        }
        return outside;
    }

    double tdc_current() const {
        double current = 0.0;
        if (pumps_on())
            current = overlap() ? params.tdc_q0 / params.pfd_reset
                                : (pump_up ? params.tdc_up : 0.0) - (pump_dn ? params.tdc_dn : 0.0);
        // bit 1 removes charge; the feedback runs for the whole reference period
        if (bias_ready) current += (bit ? -1.0 : 1.0) * params.tdc_qfb / t_ref_period;
        return current;
    }

    double vreg_tau() const { return params.ldo_start / std::log(100.0); }

    double vreg_now() const {
        if (!ldo_on) return 0.0;
        if (preset_start) return params.vreg;
        return params.vreg * (1.0 - std::exp(-(t - t_ldo_on) / vreg_tau()));
    }

    const Curve& band_curve() const { return tuning.bands[static_cast<std::size_t>(pins.band)]; }

    // f(t) over the interval ahead, with the tuning curve linearised at the present vfine
    Exponentials frequency_curve() const {
        const double v0 = dac.output;
        const double f0 = band_curve().value(v0);
        const double k_fine = band_curve().slope(v0);
        Exponentials f;
        f.add(dac.output_curve(), k_fine);
        f.constant += f0 - k_fine * v0;
        f.add(prop.vprop_curve(prop_current()), tuning.kprop_at(f0));
        if (ldo_on && !preset_start && params.osc_kpush != 0.0)
            f.add(-params.osc_kpush * params.vreg * std::exp(-(t - t_ldo_on) / vreg_tau()), -1.0 / vreg_tau());
        return f;
    }

    void advance(const Exponentials* f, double span) {
        if (span <= 0.0) return;
        if (f) phase += f->integral(span);
        prop.advance(span, prop_current());
        dac.advance(span);
        tdc.advance(span, tdc_current(), params.tdc_cint, 0.0, params.vdd);
        t += span;
    }

    void schedule(double time, EventKind kind, int value = 0, double amount = 0.0) {
        queue.push({time, order++, kind, value, power, amount});
    }

    // logic

    void eval() { logic->eval(); }

    void sync_pins() {
        const Vjc_logic& l = *logic;
        Pins now{};
        now.en_bias = l.en_bias;
        now.en_ldo = l.en_ldo;
        now.en_vco = l.en_vco;
        now.en_pump = l.en_pump;
        now.locked = l.locked;
        now.cal_fail = l.cal_fail;
        now.band = l.band & 0xf;
        now.icp = l.icp & 0x7;
        now.dac = l.dac & 0xff;
        now.p = l.p & 0xf;
        now.cancel = l.cancel & 0x7f;
        const Pins before = pins;
        pins = now;

        if (now.dac != before.dac) {
            dac.level = tuning.code_level.value(now.dac);
            dac.current = params.dac_ref_current[now.dac];
        }
        if (now.locked && !before.locked && locked_at < 0.0) locked_at = t;
        if (!now.en_pump) pfd_up = pfd_dn = pump_up = pump_dn = false;
        if (preset_start) return;

        // start-up chain: bias, regulator, oscillator
        const bool dropped = (before.en_bias && !now.en_bias) || (before.en_ldo && !now.en_ldo) ||
                             (before.en_vco && !now.en_vco);
        if (dropped) power_down();
        if (now.en_bias && !before.en_bias) schedule(t + params.bias_start, EventKind::bias_ready);
        start_what_can();
    }

    void power_down() {
        ++power;
        if (!pins.en_bias) bias_ready = false;
        if (!pins.en_bias || !pins.en_ldo) {
            ldo_on = false;
            vreg_ready = false;
        }
        if (!bias_ready || !vreg_ready || !pins.en_vco) {
            osc_running = false;
            vco_starting = false;
        }
        if (pins.en_bias && !bias_ready) schedule(t + params.bias_start, EventKind::bias_ready);
    }

    void start_what_can() {
        if (pins.en_ldo && bias_ready && !ldo_on) {
            ldo_on = true;
            t_ldo_on = t;
            schedule(t + params.ldo_start, EventKind::ldo_ready);
        }
        if (pins.en_vco && vreg_ready && !vco_starting && !osc_running) {
            vco_starting = true;
            schedule(t + params.vco_start, EventKind::vco_start);
        }
    }

    void start_oscillator() {
        osc_running = true;
        vco_starting = false;
        phase = 0.0;
        count_current = 16 + pins.p;
        division_current = division_next;
    }

    void apply_write_if_due(double t_edge) {
        if (writes.empty() || writes.front().time > t_edge) return;
        const Write w = writes.front();
        writes.pop_front();
        logic->addr = w.addr & 0x1f;
        logic->wdata = w.data & 0xffff;
        logic->we = 1;
    }

    // events

    void pfd_edge(bool reference) {
        if (!pins.en_pump) return;
        bool& mine = reference ? pfd_up : pfd_dn;
        const bool other = reference ? pfd_dn : pfd_up;
        if (mine) return;
        mine = true;
        schedule(t + params.pfd_delay, reference ? EventKind::pump_up : EventKind::pump_dn, 1);
        if (other) schedule(t + params.pfd_reset, EventKind::pfd_reset);
    }

    void reference_rise() {
        cancel_window = false;
        pfd_edge(true);
        if (!resets.empty() && resets.front() <= t) {
            resets.pop_front();
            logic->rst_n = 0;
            eval();
            reset_pending = true;
            release_half = half + 5;
        }
        apply_write_if_due(t);
        logic->clk_ref = 1;
        eval();
        if (logic->we) {
            logic->we = 0;
            logic->addr = reg::code;
            eval();
        }
        sync_pins();

        CycleRecord record;
        record.t_ref = t;
        record.phase_error = record.phase_corrected = record.freq = record.freq_target = missing;
        record.code = logic->rdata / 256.0;
        record.dac = pins.dac;
        record.vp = params.vcm + prop.vp;
        record.vprop = params.vcm + prop.vprop;
        record.vfine = dac.output;
        record.vint = tdc.v;
        record.bit = bit;
        record.p = pins.p;
        record.locked = pins.locked;
        if (pending.valid && std::abs(pending.t_div - t) <= 0.5 * t_ref_period) {
            record.phase_error = pending.error;
            record.phase_corrected = pending.corrected;
            record.freq = pending.freq;
            record.freq_target = pending.target;
        }
        pending.valid = false;
        records.push_back(record);
    }

    void reference_fall() {
        bit = tdc.v - params.vcm > params.tdc_offset ? 1 : 0;
        logic->tdc_bit = static_cast<std::uint8_t>(bit);
        if (reset_pending && half >= release_half) {
            logic->rst_n = 1;
            reset_pending = false;
        }
        logic->clk_ref = 0;
        eval();
        sync_pins();
        cancel_window = true;
    }

    void divider_internal_edge() {
        ended_count = count_current;
        ended_division = division_current;
        count_current = 16 + pins.p;
        division_current = division_next;
        schedule(t + params.div_delay, EventKind::div_rise);
    }

    void divider_rise() {
        pfd_edge(false);

        // the period that ended here, and the quantization phase that it adds
        double freq = missing;
        double target = missing;
        if (t_div_last > -never) {
            periods.push_back({t_div_last, t, ended_count, ended_division});
            freq = ended_count / (t - t_div_last);
            target = ended_division * params.f_ref;
            // The modulator's word is still 0 for the first clk_div edges of a cold start, until the
            // handshake has brought the sequencer's word across.
            if (ended_division > 0.0)
                quantization += (ended_count - ended_division) / (ended_division * params.f_ref);
        }
        t_div_last = t;

        // pair with the nearer reference edge
        const double half_period = 0.5 * t_ref_period;
        const double t_next = next_rising_reference();
        const double to_last = records.empty() ? never : t - records.back().t_ref;
        const double to_next = t_next - t;
        if (to_last <= to_next && to_last <= half_period) {
            CycleRecord& record = records.back();
            const double error = t - record.t_ref;
            if (std::isnan(record.phase_error) || std::abs(error) < std::abs(record.phase_error)) {
                record.phase_error = error;
                record.phase_corrected = error - quantization;
                record.freq = freq;
                record.freq_target = target;
            }
        } else if (to_next < to_last && to_next <= half_period) {
            pending = {true, t, -to_next, -to_next - quantization, freq, target};
        }

        division_next = modulator_division();
        logic->clk_div = 1;
        eval();
        sync_pins();
        const double f = osc_running ? std::max(band_curve().value(dac.output), 1e9) : 4e9;
        schedule(t + 2.5 / f, EventKind::div_fall);
    }

    void dispatch(const Event& event) {
        ++event_count;
        switch (event.kind) {
        case EventKind::pump_up:
            pump_up = event.value != 0 && pins.en_pump;
            break;
        case EventKind::pump_dn:
            pump_dn = event.value != 0 && pins.en_pump;
            break;
        case EventKind::pfd_reset:
            pfd_up = pfd_dn = false;
            schedule(t + params.pfd_delay, EventKind::pump_up, 0);
            schedule(t + params.pfd_delay, EventKind::pump_dn, 0);
            break;
        case EventKind::div_rise:
            divider_rise();
            break;
        case EventKind::div_fall:
            logic->clk_div = 0;
            eval();
            sync_pins();
            break;
        case EventKind::bias_ready:
            if (event.power != power || !pins.en_bias) break;
            bias_ready = true;
            start_what_can();
            break;
        case EventKind::ldo_ready:
            if (event.power != power || !ldo_on) break;
            vreg_ready = true;
            start_what_can();
            break;
        case EventKind::vco_start:
            if (event.power != power || !vco_starting) break;
            start_oscillator();
            break;
        case EventKind::disturb:
            extra_current += event.amount;
            break;
        }
    }

    void run_until(double t_stop) {
        while (t < t_stop) {
            const double t_reference = reference_time(half);
            const double t_queue = queue.empty() ? never : queue.top().time;
            const double t_next = std::min(t_reference, t_queue);
            const double t_due = std::min(t_next, t_stop);
            const double span = range_horizon(t_due - t);
            const bool out_of_range = span < t_due - t;

            if (osc_running) {
                const Exponentials f = frequency_curve();
                const double edge = time_to_integral(f, count_current - phase, span);
                if (edge >= 0.0) {
                    advance(&f, edge);
                    phase = 0.0;
                    ++event_count;
                    divider_internal_edge();
                    continue;
                }
                advance(&f, span);
            } else {
                advance(nullptr, span);
            }
            if (out_of_range) continue;
            if (t_next > t_stop) break;
            t = t_next;

            if (t_reference <= t_queue) {
                ++event_count;
                if (half % 2 == 0)
                    reference_rise();
                else
                    reference_fall();
                ++half;
            } else {
                const Event event = queue.top();
                queue.pop();
                dispatch(event);
            }
        }
    }

    // Before t = 0 the logic is clocked with both clocks through reset release and the sequencer's
    // power-up states into manual mode, with the TDC bit alternating so that the accumulator ends
    // where it was preloaded.
    void boot(const Presets& presets) {
        auto pulse = [&](int bit_value) {
            logic->tdc_bit = static_cast<std::uint8_t>(bit_value);
            logic->clk_ref = 1;
            logic->clk_div = 1;
            eval();
            logic->clk_ref = 0;
            logic->clk_div = 0;
            eval();
        };
        logic->rst_n = 0;
        eval();
        logic->rst_n = 1;
        eval();
        for (int i = 0; i < 4; ++i) pulse(i % 2);

        const unsigned code = static_cast<unsigned>(std::lround(presets.code * 256.0)) & 0xffff;
        std::vector<std::pair<unsigned, unsigned>> sequence{
            {reg::man_band, static_cast<unsigned>(presets.band)},
            {reg::man_code, code},
            {reg::man_gain, static_cast<unsigned>(presets.icp << 6 | presets.g << 3 | presets.m)},
            {reg::word_lo, presets.word & 0xffff},
            {reg::word_hi, presets.word >> 16 & 0x1f},
            {reg::ctrl, ctrl::enable | ctrl::manual}};
        if (presets.knom != 0) sequence.insert(sequence.begin(), {reg::knom, presets.knom & 0xffff});
        for (const auto& [addr, data] : sequence) {
            logic->addr = addr;
            logic->wdata = static_cast<std::uint16_t>(data);
            logic->we = 1;
            pulse(0);
            logic->we = 0;
            logic->addr = reg::code;
            pulse(1);
        }
        int cycles = 0;
        for (; !logic->en_pump && cycles < 4000; ++cycles) pulse(cycles % 2);
        if (!logic->en_pump) throw std::runtime_error("the logic did not reach manual mode in 4000 cycles");
        for (int i = 0; i < 32; ++i) pulse(i % 2);
        division_next = modulator_division();
        bit = 0;
        logic->tdc_bit = 0;
    }
};

// construction

Loop::Loop(const Params& params) : state_(std::make_unique<State>(params)) {
    State& s = *state_;
    s.logic->rst_n = 0;
    s.eval();
    s.reset_pending = true;
    s.pins = Pins{};
    s.sync_pins();
    s.dac.settle(s.tuning.code_level.value(s.pins.dac), params.dac_ref_current[s.pins.dac]);
}

Loop::Loop(const Params& params, const Presets& presets) : state_(std::make_unique<State>(params)) {
    State& s = *state_;
    if (presets.band < 0 || presets.band >= band_count || presets.icp < 0 || presets.icp > 7 || presets.m < 0 ||
        presets.m > 7 || presets.g < 0 || presets.g > 7 || presets.code < 0.0 || presets.code >= 256.0)
        throw std::runtime_error("presets out of range");
    s.preset_start = true;
    s.boot(presets);
    s.pins = Pins{};
    s.sync_pins();
    s.bias_ready = s.ldo_on = s.vreg_ready = true;
    s.dac.settle(s.tuning.code_level.value(presets.code), params.dac_ref_current[s.pins.dac]);

    // The oscillator's internal edge comes div_delay before the first reference edge.
    s.osc_running = true;
    s.count_current = 16 + s.pins.p;
    s.division_current = s.division_next;
    const double f = s.tuning.bands[static_cast<std::size_t>(s.pins.band)].value(s.dac.output);
    s.phase = s.count_current - f * (s.reference_time(2) - params.div_delay);
}

Loop::~Loop() = default;

void Loop::write(double t, unsigned addr, unsigned data) {
    auto& writes = state_->writes;
    auto place = std::upper_bound(writes.begin(), writes.end(), t,
                                  [](double time, const Write& w) { return time < w.time; });
    writes.insert(place, {t, addr, data});
}

void Loop::phase_step(double t, double delay) { state_->steps.emplace_back(t, delay); }

void Loop::reset(double t) {
    auto& resets = state_->resets;
    resets.insert(std::upper_bound(resets.begin(), resets.end(), t), t);
}

void Loop::modulate(double t, double amplitude, double frequency) {
    auto& list = state_->modulations;
    if (!list.empty() && t < list.back().start) throw std::runtime_error("modulations must come in time order");
    list.push_back({t, amplitude, frequency});
}

void Loop::disturb(double t_start, double t_end, double current) {
    State& s = *state_;
    if (!(t_end > t_start) || t_start < s.t || !std::isfinite(current))
        throw std::runtime_error("a disturbance needs a finite current and an interval that ends after it starts, "
                                 "not before the present time");
    s.schedule(t_start, EventKind::disturb, 0, current);
    s.schedule(t_end, EventKind::disturb, 0, -current);
}

void Loop::run_until(double t) { state_->run_until(t); }

void Loop::play(const Scenario& scenario) {
    std::vector<Action> actions = scenario.actions();
    std::stable_sort(actions.begin(), actions.end(),
                     [](const Action& a, const Action& b) { return a.time < b.time; });
    double end = now();
    for (const Action& action : actions) switch (action.kind) {
        case Action::Kind::write:
            write(action.time, action.addr, action.data);
            break;
        case Action::Kind::phase_step:
            phase_step(action.time, action.amount);
            break;
        case Action::Kind::modulate:
            modulate(action.time, action.amount, action.frequency);
            break;
        case Action::Kind::run:
            end = std::max(end, action.time);
            break;
        }
    run_until(end);
}

double Loop::now() const { return state_->t; }

unsigned Loop::read(unsigned addr) {
    State& s = *state_;
    s.logic->addr = addr & 0x1f;
    s.eval();
    const unsigned value = s.logic->rdata;
    s.logic->addr = reg::code;
    s.eval();
    return value;
}

Pins Loop::pins() const { return state_->pins; }
double Loop::locked_at() const { return state_->locked_at; }
double Loop::reference_period() const { return state_->t_ref_period; }
std::uint64_t Loop::events() const { return state_->event_count; }
const Params& Loop::params() const { return state_->params; }
const std::vector<CycleRecord>& Loop::records() const { return state_->records; }
const std::vector<DividerPeriod>& Loop::periods() const { return state_->periods; }

double Loop::oscillator_frequency() const {
    const State& s = *state_;
    if (!s.osc_running) return 0.0;
    return s.frequency_curve().value(0.0);
}

}  // namespace jc::model
