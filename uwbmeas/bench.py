# ==============================================================================
# bench.py    Whole-receiver transient runs for the command benches
# ==============================================================================

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import pattern, raw, stimulus

ROOT = Path(__file__).resolve().parents[1]

SIGMA = 33e-12             # pulse sigma
PULSE_SPAN = 5.0           # PWL points of each pulse reach this many sigma either side
SOURCE_PEAK = 80e-3        # open-circuit peak behind 50 ohm, 40 mV at the matched input
WINDOW_HALF = 0.2e-9
STROBE = 1.0e-9
DUMP_START = 2.0e-9
DUMP_STOP = 6.0e-9
WINDOW_EDGE = 50e-12
DUMP_EDGE = 100e-12
CLOCK_EDGE = 50e-12
FIRST_PULSE = 4.0e-9
PROBE_GUESS_RF = 60e-12    # source to RF port, before the probe has measured it
PROBE_CLOCK_LEAD = 0.5e-9  # probe clock edge ahead of the source pulse
QUAD_LEAD = 10e-12         # span of the quad-source pulse search around the port's centre
QUAD_LAG = 120e-12
REFINE_STEP = 8e-12
REFINE_EXTENSIONS = 2      # further five-point runs while the best point is at an edge
PATTERN = (1, -1, 1, 1, 1, -1, -1, 1, -1, 1, 1, -1, -1, -1, 1, -1)
BIAS_NODES = ("v(xrx.xint.vcas)", "v(xrx.xint.vload)", "v(xrx.vcm)", "v(xrx.lo_bias)",
              "v(xrx.rf_bias)", "v(xrx.xmult.dp)", "v(xrx.xmult.dn)")

# Step control. ngspice's own truncation error sets the step, up to 100 ps between
# symbols. Extra PWL points 10 ps apart, each a breakpoint, keep it fine from every
# clock edge to the window's close and over the dump's fall, whose charge injection
# leaves the carry.
STEP = "1p"
MAX_STEP = "100p"
FINE_SPACING = 10e-12
DUMP_SETTLE = 0.3e-9

_ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"interrupted due to error|unable to open|no such command|"
                     r"too (few|many) parameters for subcircuit", re.I | re.M)


class BenchError(Exception):
    pass


@dataclass
class Corner:
    name: str = os.environ.get("SIGNOFF_CORNER", "")
    vdd: float = float(os.environ.get("SIGNOFF_VDD", "nan"))
    folder: Path = Path(os.environ.get("SIGNOFF_DIR", "."))
    header: str = os.environ.get("SIGNOFF_HEADER", "")
    netlist: str = os.environ.get("SIGNOFF_NETLIST", "")

    def check(self):
        missing = [name for name, value in (("SIGNOFF_HEADER", self.header),
                                            ("SIGNOFF_NETLIST", self.netlist),
                                            ("SIGNOFF_DIR", str(self.folder)))
                   if not value or not Path(value).exists()]
        if missing or not np.isfinite(self.vdd):
            raise BenchError(f"run outside signoff: {', '.join(missing) or 'SIGNOFF_VDD'} not set")
        return self


@dataclass
class Timing:
    """Symbol times at the source; the RF-port and template latencies come from the probe."""
    signs: tuple
    rf_latency: float = PROBE_GUESS_RF
    clock_shift: list = field(default_factory=list)
    first: float = FIRST_PULSE

    def source(self, k):
        return self.first + k * stimulus.SYMBOL_NS * 1e-9

    def centre(self, k):
        return self.source(k) + self.rf_latency

    @property
    def count(self):
        return len(self.signs)

    def strobes(self):
        return [self.centre(k) + STROBE for k in range(self.count)]

    def window_starts(self):
        return [self.centre(k) - WINDOW_HALF for k in range(self.count)]

    def stop(self):
        return self.centre(self.count - 1) + STROBE + 0.3e-9


def _logic(name, node, times, values, ramp):
    """A logic source behind 100 ohm; under a supply ramp its level follows vdd."""
    if not ramp:
        return f"V{name:<7} {name}_src 0 {stimulus.pwl(times, values)}\nR{name:<7} {name}_src {node} 100\n"
    return (f"V{name}_u{'':<5} {name}_u 0 {stimulus.pwl(times, values)}\n"
            f"B{name:<7} {name}_src 0 V = v(vdd) * v({name}_u)\n"
            f"R{name:<7} {name}_src {node} 100\n")


def fine_spans(timing):
    """Spans of fine steps: each clock edge to its window's close, and each dump fall.

    A received pulse's own PWL points, 4 ps apart, already hold the step, and a second
    grid of points beside them would only add steps, so the spans leave the pulse out.
    """
    period = stimulus.SYMBOL_NS * 1e-9
    reach = PULSE_SPAN * SIGMA
    launches = []
    for k, shift in enumerate(timing.clock_shift):
        start = timing.source(k) + shift - CLOCK_EDGE
        stop = timing.centre(k) + WINDOW_HALF + WINDOW_EDGE
        if timing.signs[k]:
            launches += [(start, timing.source(k) - reach), (timing.source(k) + reach, stop)]
        else:
            launches.append((start, stop))
    falls = [timing.centre(0) + DUMP_STOP - period] + [timing.centre(k) + DUMP_STOP
                                                       for k in range(timing.count)]
    return launches, [(t - DUMP_EDGE / 2, t + DUMP_EDGE / 2 + DUMP_SETTLE) for t in falls]


def refine(times, values, spans, spacing):
    """The same PWL waveform with added points at most spacing apart inside each span.

    Every PWL point is a breakpoint, so the points keep ngspice's step that fine there.
    """
    if not spacing > 0:
        raise ValueError(f"point spacing {spacing} is not positive")
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    added = []
    for start, stop in spans:
        if not stop > start:
            raise ValueError(f"span {start:.4e} to {stop:.4e} s is empty or reversed")
        added.append(np.linspace(start, stop, int(np.ceil((stop - start) / spacing)) + 1))
    if not added:
        return times, values
    added = np.unique(np.concatenate(added))
    added = added[(added > times[0]) & (added < times[-1])]
    nearest = np.min(np.abs(added[:, None] - times[None, :]), axis=1)
    added = added[nearest > spacing / 10]
    merged = np.concatenate([times, added])
    order = np.argsort(merged, kind="stable")
    return merged[order], np.concatenate([values, np.interp(added, times, values)])[order]


def _sources(timing, vdd, receiver_file, ramp=0.0, amplitude=SOURCE_PEAK, fine_spacing=FINE_SPACING):
    period = stimulus.SYMBOL_NS * 1e-9
    level = 1.0 if ramp else vdd
    centres = [timing.centre(k) for k in range(timing.count)]
    rf_t, rf_v = stimulus.pulse_train([timing.source(k) for k in range(timing.count)],
                                      timing.signs, amplitude, SIGMA, span=PULSE_SPAN)
    clock_rises = [timing.source(k) + shift for k, shift in enumerate(timing.clock_shift)]
    clock_t, clock_v = stimulus.edges(clock_rises, [t + period / 2 for t in clock_rises],
                                      level, CLOCK_EDGE)
    window_t, window_v = stimulus.edges([c - WINDOW_HALF for c in centres],
                                        [c + WINDOW_HALF for c in centres], level, WINDOW_EDGE)
    dump_rises = [c + DUMP_START for c in centres]
    dump_falls = [centres[0] + DUMP_START - period + (DUMP_STOP - DUMP_START)] + \
                 [c + DUMP_STOP for c in centres]
    dump_t, dump_v = stimulus.edges(dump_rises, dump_falls, level, DUMP_EDGE, start_high=True)
    if fine_spacing:
        launches, falls = fine_spans(timing)
        window_t, window_v = refine(window_t, window_v, launches, fine_spacing)
        dump_t, dump_v = refine(dump_t, dump_v, falls, fine_spacing)
    if ramp:
        supply = f"""Vdd      vdd      0 PWL(0 0 {ramp:.6e} {{vdd}})
Bref     vdd      iref I = 50u * min(v(vdd) / {{vdd}}, 1)"""
    else:
        supply = """Vdd      vdd      0 {vdd}
Iref     vdd      iref 50u"""
    return f"""
.include {receiver_file}

* supply and reference
{supply}

* antenna behind 50 ohm
Vrf      rf_src   0 {stimulus.pwl(rf_t, rf_v)}
Rrf      rf_src   rf_in 50

* clock, window and dump behind 100 ohm
{_logic("clk", "clk_template", clock_t, clock_v, ramp)}{_logic("win", "window", window_t, window_v, ramp)}{_logic("dump", "dump", dump_t, dump_v, ramp)}
Xrx rf_in clk_template window dump iref out_p out_n vdd 0 receiver

* comparator input, on its own supply
Vcmp     vcmp     0 {{vdd}}
XMcmp1   cmp_d1 out_p cmp_tail 0 sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcmp2   cmp_d2 out_n cmp_tail 0 sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Rcmp1    vcmp cmp_d1 10k
Rcmp2    vcmp cmp_d2 10k
Icmp     cmp_tail 0 20u
Cw_outp  out_p 0 20f
Cw_outn  out_n 0 20f
"""


def seconds(value):
    """Seconds from a SPICE time such as '4p' or '1.5n'."""
    found = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)\s*([munpf]?)s?\s*", str(value), re.I)
    if not found:
        raise BenchError(f"{value!r} is not a time")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[found[2].lower()]
    return float(found[1]) * scale


def tran_line(timing, step=STEP, max_step=MAX_STEP):
    if not 0 < seconds(step) <= seconds(max_step) < timing.stop():
        raise BenchError(f"step {step} and max step {max_step} do not fit a {timing.stop():.3e} s run")
    return f"tran {step} {timing.stop():.6e} 0 {max_step}"


def run(corner, name, timing, receiver_file=None, step=STEP, max_step=MAX_STEP, fine_spacing=FINE_SPACING,
        extra=(), ramp=0.0, amplitude=SOURCE_PEAK):
    """One transient of the whole receiver; returns the raw plot."""
    receiver_file = receiver_file or ROOT / "circuits" / "receiver.sp"
    tran = tran_line(timing, step, max_step)
    vectors = " ".join(("time", "v(out_p)", "v(out_n)", "v(xrx.rf_p)", "v(xrx.rf_n)", "v(xrx.lo_p)",
                        "v(xrx.lo_n)", "v(xrx.xmult.dp)", "v(xrx.xmult.dn)", "i(vdd)")
                       + tuple(v for v in extra if v not in ("v(xrx.xmult.dp)", "v(xrx.xmult.dn)")))
    deck = corner.folder / f"{name}.sp"
    result = corner.folder / f"{name}.raw"
    log = corner.folder / f"{name}.log"
    result.unlink(missing_ok=True)
    deck.write_text(f"""* receiver {name} at {corner.name}
.include {corner.header}
.include {corner.netlist}
{_sources(timing, corner.vdd, receiver_file, ramp, amplitude, fine_spacing)}
.control
save {vectors}
{tran}
write {result.name} {vectors}
rusage time
.endc
.end
""")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder,
                              stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    found = _ERRORS.findall(text)
    if done.returncode != 0 or found:
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}); see {log}")
    plot = raw.read(result)
    if plot["time"][-1] < timing.stop() * 0.999:
        raise BenchError(f"{name} stopped at {plot['time'][-1]:.3e} s of {timing.stop():.3e} s")
    return plot


def differential(plot, positive, negative):
    return np.real(plot[positive] - plot[negative])


def probe(corner, sign=1, receiver_file=None, name="probe"):
    """One symbol: the RF current's pulse against the template's main lobe.

    The RF current is read as the voltage between the quad's two source nodes, where
    it meets the template. The RF port itself leads that point by the splitter's output
    resistance into the coupling capacitor and by the source node's own pole. Both
    pulses are found by correlation with their shape, because a filtered side lobe can
    outgrow the main lobe, and at the quad the lobe peaks move with the LNA's even order
    between the two signs. The quad's correlation keeps the port's sigma, which holds
    the two signs within 3 ps of each other. The best-fitting sigma there is 40 to 60 ps,
    widened by the source pole, and it moves the centre 8 to 13 ps past the refined
    alignment at typical and fast_cold.

    The template is then placed where its own waveform correlates best with the quad's,
    because the pulse centre misses the refined alignment by up to 10 ps at slow_hot.
    The template's main lobe is positive by construction, and under mismatch its side
    lobes can outgrow it, so only its positive lobe counts.
    """
    timing = Timing(signs=(sign,), clock_shift=[-PROBE_CLOCK_LEAD])
    plot = run(corner, name, timing, receiver_file)
    t = np.real(plot["time"])
    source = timing.source(0)
    port_time, port_value = pattern.pulse_centre(t, differential(plot, "v(xrx.rf_p)", "v(xrx.rf_n)"),
                                                 SIGMA, source - 0.1e-9, source + 0.5e-9)
    quad = differential(plot, "v(xrx.xmult.dn)", "v(xrx.xmult.dp)")
    quad_time, quad_value = pattern.pulse_centre(t, quad, SIGMA, port_time - QUAD_LEAD,
                                                 port_time + QUAD_LAG, sign=np.sign(port_value))

    clock = source - PROBE_CLOCK_LEAD
    template = differential(plot, "v(xrx.lo_p)", "v(xrx.lo_n)")
    lo_time, lo_value = pattern.main_lobe(t, template, clock, clock + 1.2e-9, sign=1)
    meet_time = pattern.matched_delay(t, quad, template, quad_time, lo_time, sign=np.sign(port_value))
    return {"rf_latency": port_time - source, "quad_latency": quad_time - source,
            "meet_latency": meet_time - source, "lo_latency": lo_time - clock,
            "rf_peak": port_value, "quad_peak": quad_value, "lo_peak": lo_value}


def clock_shift(probe_result):
    """Clock edge against the source pulse that puts the template's main lobe where it
    meets the quad-source pulse best."""
    return probe_result["meet_latency"] - probe_result["lo_latency"]


def aligned(probe_result, signs, offsets=None):
    shift = clock_shift(probe_result)
    offsets = offsets if offsets is not None else [0.0] * len(signs)
    return Timing(signs=tuple(signs), rf_latency=probe_result["rf_latency"],
                  clock_shift=[shift + offset for offset in offsets])


def outputs(plot, timing):
    t = np.real(plot["time"])
    return pattern.sample(t, differential(plot, "v(out_p)", "v(out_n)"), timing.strobes())


def report(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
