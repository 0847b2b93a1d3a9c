# ==============================================================================
# model.py    Behavioural model against the transistors
# ==============================================================================

import subprocess
import sys

import numpy as np

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parents[1]))

from uwbmeas import bench, model, pattern, raw, stimulus  # noqa: E402

SIGNS = (1, -1, 1)
BAND = (3.1e9, 10.6e9)
NOISE_SEED = 1
PULSES = (1.5e-9, 4.5e-9)    # source pulses of either sign into the front end

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

CORE_LOAD = """
* multiplier and integrator as the load, in hold
Vcore    vcore     0         {vdd}
Iib_mult vcore     ib_mult   50u
Iib_int  vcore     ib_int    50u
Vwin     win_src   0         0
Rwin     win_src   window    100
Vdump    dump_src  0         {vdd}
Rdump    dump_src  dump      100
Xmult    rf_p rf_n lo_p lo_n window out_p out_n rf_bias lo_bias ib_mult vcore 0 multiplier
Xint     out_p out_n window dump rf_bias lo_bias cm_loop cm_loop vcm vcm ib_int vcore 0 integrator
"""

FRONTEND = """* model parameters: front end
.include {header}
.include {netlist}
.options sparse

Vdd      vdd       0         {{vdd}}
Iib_lna  vdd       ib_lna    50u
Iib_spl  vdd       ib_split  50u
Vsource  emf       0         dc 0 ac 1 {pulses}
Rsource  emf       rf_in     50
Xlna     rf_in col tap feed base ib_lna ib_split vdd 0 lna
Xtx      col tap base feed 0 transformer
Xsplit   col rf_n rf_p ib_split vdd 0 splitter
{load}
.control
set num_threads=1
op
ac dec 40 1e6 40e9
write frontend_ac.raw v(rf_p) v(rf_n)
noise v(rf_p, rf_n) vsource lin 151 {start} {stop} 1
setplot noise1
write frontend_noise.raw inoise_spectrum
tran 1p {pulse_stop} 0 2p
write frontend_tran.raw v(rf_p) v(rf_n)
rusage time
.endc
.end
"""

TEMPLATE = """* model parameters: template
.include {header}
.include {netlist}

Vdd      vdd       0         {{vdd}}
Iib      vdd       ibias     50u
Vclk     clk_src   0         pulse(0 {{vdd}} 1n 50p 50p 4.5n 9.091n)
Rclk     clk_src   clk       100
Xtemplate clk lo_p lo_n ibias vdd 0 template_generator

* quad load with the window open across the lobe
Vcore    vcore     0         {{vdd}}
Iibm     vcore     ib_mult   50u
Iibi     vcore     ib_int    50u
Vrf      rf_dc     0         {{vdd - 0.3}}
Rrfp     rf_dc     rf_p      150
Rrfn     rf_dc     rf_n      150
Vwin     win_src   0         pulse(0 {{vdd}} 9.691n 50p 50p 1.8n 9.091n)
Rwin     win_src   window    100
Vdump    dump_src  0         pulse({{vdd}} 0 9.491n 100p 100p 2.2n 9.091n)
Rdump    dump_src  dump      100
Xmult    rf_p rf_n lo_p lo_n window out_p out_n rf_bias lo_bias ib_mult vcore 0 multiplier
Xint     out_p out_n window dump rf_bias lo_bias cm_loop cm_loop vcm vcm ib_int vcore 0 integrator

.control
set num_threads=1
tran 1p 12.2n 0 2p
write template.raw v(clk) v(lo_p) v(lo_n)
rusage time
.endc
.end
"""

# Multiplier and integrator between stand-ins for their neighbours: the model's own
# RF pulse and template, each through the source impedance of the block it stands
# for, on a train of symbols that steps the template's delay and scale.
CORE = """* model parameters: multiplier and integrator
.include {header}
.include {netlist}

Vdd      vdd       0         {{vdd}}
Iibm     vdd       ibm       50u
Iibi     vdd       ibi       50u
Vwin     wins      0         {window}
Rwin     wins      window    100
Vdump    dumps     0         {dump}
Rdump    dumps     dump      100

Vrfp     rfsp      0         {rf_p}
Vrfn     rfsn      0         {rf_n}
Rrfp     rfsp      rf_p      150
Rrfn     rfsn      rf_n      150
Vlop     lops      0         {lo_p}
Vlon     lons      0         {lo_n}
Rlop     lops      lopd      20
Rlon     lons      lond      20
XClop    lopd      lo_p      cap_cmim w=16u l=16u
XClon    lond      lo_n      cap_cmim w=16u l=16u

Xmul     rf_p rf_n lo_p lo_n window x_p x_n rfb lob ibm vdd 0 multiplier
Xint     x_p x_n window dump rfb lob cmr cmr vcm vcm ibi vdd 0 integrator

* comparator input
XMcp     cdp       x_p       ctail 0 sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcn     cdn       x_n       ctail 0 sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Rcp      vdd       cdp       10k
Rcn      vdd       cdn       10k
Ict      ctail     0         20u
Cwcp     x_p       0         20f
Cwcn     x_n       0         20f

* hold-state capacitance probe; 1 Gohm only gives the floating x a DC level
Iacp     0         x_p       dc 0 ac 1
Iacn     0         x_n       dc 0 ac 1 180
Rdcp     x_p       xdc       1g
Rdcn     x_n       xdc       1g
Vxdc     xdc       0         0.65

.control
set num_threads=1
save v(x_p) v(x_n)
ac lin 3 50meg 200meg
write core_ac.raw v(x_p) v(x_n)
save v(x_p) v(x_n) v(rf_p) v(rf_n) v(lo_p) v(lo_n) @n.xmul.xmqa1.nsg13_lv_nmos[ids]
+    @n.xmul.xmqa2.nsg13_lv_nmos[ids] @n.xmul.xmqb1.nsg13_lv_nmos[ids] @n.xmul.xmqb2.nsg13_lv_nmos[ids]
tran 2p {stop}
write core.raw v(x_p) v(x_n) v(rf_p) v(rf_n) v(lo_p) v(lo_n) @n.xmul.xmqa1.nsg13_lv_nmos[ids]
+    @n.xmul.xmqa2.nsg13_lv_nmos[ids] @n.xmul.xmqb1.nsg13_lv_nmos[ids] @n.xmul.xmqb2.nsg13_lv_nmos[ids]
rusage time
.endc
.end
"""
FIRST = 5.8e-9
PORT_GAIN_RF = 0.75          # port over source difference, 150 ohm into the RF coupling
PORT_GAIN_LO = 0.395         # quad gates over source difference, through the coupling cmim
# (template scale, delay after the RF main lobe); the last symbol carries no RF. The
# delays bracket the charge's peak, near 55 ps after the port's main lobe at every corner.
SYMBOLS = ((1.0, 35e-12), (1.0, 55e-12), (1.0, 75e-12), (0.5, 35e-12), (0.5, 55e-12),
           (0.5, 75e-12), (1.0, 55e-12))


def spice(corner, name, text):
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder,
                              stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0 or bench._ERRORS.search(log.read_text(errors="replace")):
        raise bench.BenchError(f"ngspice failed in {name} (exit {done.returncode}); see {log}")


def plot(corner, name):
    return raw.read(corner.folder / name)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def frontend(corner):
    pulses = stimulus.pulse_train(PULSES, (1, -1), bench.SOURCE_PEAK, bench.SIGMA)
    spice(corner, "frontend", FRONTEND.format(header=corner.header, netlist=corner.netlist,
                                              load=CORE_LOAD, start=BAND[0], stop=BAND[1],
                                              pulses=stimulus.pwl(*pulses), pulse_stop=PULSES[1] + 2.5e-9))
    ac = plot(corner, "frontend_ac.raw")
    f = np.real(ac["frequency"])
    h = ac["v(rf_p)"] - ac["v(rf_n)"]
    low = model.band(f, h)[1]

    # the model's linear front end against the odd part of the circuit's own pulse
    tran = plot(corner, "frontend_tran.raw")
    t, odd = model.odd_pulse(np.real(tran["time"]), np.real(tran["v(rf_p)"] - tran["v(rf_n)"]), *PULSES)
    gain, high, natural, q, delay, misfit = model.fit_frontend(t, odd, bench.SOURCE_PEAK, bench.SIGMA, low)
    noise = plot(corner, "frontend_noise.raw")
    fn = np.real(noise["frequency"])
    density = model.noise_density(fn, np.real(noise["inoise_spectrum"]), np.interp(fn, f, np.abs(h)),
                                  *BAND)
    return {"frontend_gain": gain, "frontend_low_hz": low, "frontend_high_hz": high,
            "frontend_section_hz": natural, "frontend_q": q, "frontend_delay_s": delay,
            "noise_density_v2hz": density, "frontend_misfit": misfit}


def frontend_shape(values):
    return [values[name] for name in ("frontend_gain", "frontend_low_hz", "frontend_high_hz",
                                      "frontend_section_hz", "frontend_q", "frontend_delay_s")]


def template(corner):
    spice(corner, "template", TEMPLATE.format(header=corner.header, netlist=corner.netlist))
    run = plot(corner, "template.raw")
    t = np.real(run["time"])
    clock = 10.091e-9 + 25e-12       # second rising edge, 50 % point
    lo = np.real(run["v(lo_p)"] - run["v(lo_n)"])
    peak, sigma, latency = model.template_shape(t, lo, clock, clock + 1.5e-9)
    return {"template_peak_v": peak, "template_sigma_s": sigma, "template_latency_s": latency}


def _best(delays, charges):
    """Vertex of the parabola through three (delay, charge) points, or the largest."""
    a, b, c = np.polyfit(delays, charges, 2)
    if a < 0 and min(delays) <= -b / (2 * a) <= max(delays):
        return float(c - b * b / (4 * a))
    return float(max(charges))


def core(corner, values):
    period = stimulus.SYMBOL_NS * 1e-9
    centres = [FIRST + k * period for k in range(len(SYMBOLS))]
    # PWL points only about each symbol, where the pulses are; every point is a breakpoint
    step = 4e-12
    around = np.arange(-0.6e-9, 0.6e-9 + step / 2, step)
    t = np.concatenate([[0.0]] + [c + around for c in centres] + [[centres[-1] + 2e-9]])
    grid = np.arange(-4e-9, 4e-9, 1e-12)
    one = model.frontend_pulse(grid, 0.0, bench.SOURCE_PEAK, bench.SIGMA, *frontend_shape(values))
    lag = grid[np.argmax(one)]
    rf = np.zeros_like(t)
    lo = np.zeros_like(t)
    for centre, (scale, delay) in zip(centres, SYMBOLS):
        if centre != centres[-1]:
            rf += np.interp(t - centre, grid - lag, one, left=0.0, right=0.0)
        lo += scale * values["template_peak_v"] * stimulus.gaussian_second_derivative(
            t - centre - delay, values["template_sigma_s"])
    rf_half = rf / (2 * PORT_GAIN_RF)
    lo_half = lo / (2 * PORT_GAIN_LO)
    window = stimulus.edges([c - bench.WINDOW_HALF for c in centres],
                            [c + bench.WINDOW_HALF for c in centres], corner.vdd, bench.WINDOW_EDGE)
    # dump low at 0 s, so the operating point and the capacitance are taken in hold
    dump = stimulus.edges([0.15e-9] + [c + bench.DUMP_START for c in centres],
                          [FIRST - 2.8e-9] + [c + bench.DUMP_STOP for c in centres],
                          corner.vdd, bench.DUMP_EDGE)
    rail = corner.vdd - 0.3
    spice(corner, "core", CORE.format(
        header=corner.header, netlist=corner.netlist, stop=f"{t[-1]:.6e}",
        window=stimulus.pwl(*window), dump=stimulus.pwl(*dump),
        rf_p=stimulus.pwl(t, rail + rf_half), rf_n=stimulus.pwl(t, rail - rf_half),
        lo_p=stimulus.pwl(t, corner.vdd / 2 + lo_half), lo_n=stimulus.pwl(t, corner.vdd / 2 - lo_half)))

    ac = plot(corner, "core_ac.raw")
    f = np.real(ac["frequency"])
    capacitance = float(np.interp(100e6, f, 2 / (2 * np.pi * f * np.abs(ac["v(x_p)"] - ac["v(x_n)"]))))
    run = plot(corner, "core.raw")
    time = np.real(run["time"])
    quad = np.real(run["i(@n.xmul.xmqa1.nsg13_lv_nmos[ids])"] + run["i(@n.xmul.xmqb2.nsg13_lv_nmos[ids])"]
                   - run["i(@n.xmul.xmqa2.nsg13_lv_nmos[ids])"] - run["i(@n.xmul.xmqb1.nsg13_lv_nmos[ids])"])
    difference = np.real(run["v(x_p)"] - run["v(x_n)"])
    port_rf = np.real(run["v(rf_p)"] - run["v(rf_n)"])
    port_lo = np.real(run["v(lo_p)"] - run["v(lo_n)"])
    charges, held = [], []
    for centre in centres:
        inside = (time >= centre - 0.3e-9) & (time <= centre + 0.5e-9)
        charges.append(float(model._trapezoid(quad[inside], time[inside])))
        held.append(float(np.interp(centre + bench.STROBE, time, difference)
                          - np.interp(centre - 0.3e-9, time, difference)))

    # charge at the best template delay for each scale, against the port waveforms of
    # the middle delay, whose window the correlation searches about
    delays = [delay for _, delay in SYMBOLS[:3]]
    full, half = _best(delays, charges[0:3]), _best(delays, charges[3:6])
    runs = []
    for index, q in ((1, full), (4, half)):
        centre = centres[index]
        runs.append((time - centre, port_rf, port_lo, q))
    steer, gm = model.fit_multiplier([(t0, r, l, q) for t0, r, l, q in runs],
                                     -bench.WINDOW_HALF, bench.WINDOW_HALF)
    best = int(np.argmax(charges[0:3]))
    return {"multiplier_gm_s": gm, "multiplier_steer_v": steer, "integrator_c_f": capacitance,
            "integrator_held_error": held[best] / (charges[best] / capacitance) - 1,
            "output_offset_v": held[-1]}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    corner = bench.Corner().check()
    values = {"noise_seed": NOISE_SEED, "output_compression_v": 0.0}
    values.update(frontend(corner))
    values.update(template(corner))
    values.update(core(corner, values))

    # the transistors on a few aligned symbols, then the model on the same symbols
    timing = bench.aligned(bench.probe(corner), SIGNS)
    circuit = bench.outputs(bench.run(corner, "receiver", timing), timing)
    parameters = corner.folder / "model.par"
    stimulus = corner.folder / "stimulus.txt"
    misfit = values.pop("frontend_misfit")
    quiet = dict(values, noise_density_v2hz=0.0)
    model.write_parameters(parameters, quiet)
    grid = np.arange(-4e-9, 4e-9, 1e-12)
    lag = grid[np.argmax(model.frontend_pulse(grid, 0.0, bench.SOURCE_PEAK, bench.SIGMA,
                                              *frontend_shape(values)))]
    model.write_stimulus(stimulus, timing, values["template_latency_s"] - lag)
    behaviour, shift = model.run_model(corner.folder, parameters, stimulus)

    signs = np.array(SIGNS, dtype=float)
    circuit_amplitude = float(np.mean(signs * circuit))
    model_amplitude = float(np.mean(signs * behaviour))
    if circuit_amplitude <= 0:
        raise pattern.MeasureError(f"transistor amplitude {circuit_amplitude * 1e3:.2f} mV is not positive")
    model.write_parameters(corner.folder / "model_noisy.par", values)

    bench.report(model_amplitude_mv=model_amplitude * 1e3, circuit_amplitude_mv=circuit_amplitude * 1e3,
                 amplitude_error_pct=100 * (model_amplitude / circuit_amplitude - 1),
                 frontend_gain=values["frontend_gain"], frontend_low_ghz=values["frontend_low_hz"] / 1e9,
                 frontend_high_ghz=values["frontend_high_hz"] / 1e9,
                 frontend_section_ghz=values["frontend_section_hz"] / 1e9, frontend_q=values["frontend_q"],
                 frontend_delay_ps=values["frontend_delay_s"] * 1e12,
                 frontend_misfit_pct=misfit * 100,
                 noise_density_nv_rthz=np.sqrt(values["noise_density_v2hz"]) * 1e9,
                 template_peak_mv=values["template_peak_v"] * 1e3,
                 template_sigma_ps=values["template_sigma_s"] * 1e12,
                 template_latency_ps=values["template_latency_s"] * 1e12,
                 multiplier_gm_ms=values["multiplier_gm_s"] * 1e3,
                 multiplier_steer_mv=values["multiplier_steer_v"] * 1e3,
                 integrator_c_ff=values["integrator_c_f"] * 1e15,
                 integrator_held_error_pct=values["integrator_held_error"] * 100,
                 output_offset_mv=values["output_offset_v"] * 1e3,
                 model_shift_ps=shift * 1e12)
    print("# noise_density_nv_rthz is an estimate from .noise")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, pattern.MeasureError, raw.RawFileError) as error:
        sys.exit(f"model: {error}")
