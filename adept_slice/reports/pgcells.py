"""Power-gating interface cells in sleep: extracted benches for holding (ohc), retention (c2ret, rlat), and the
report reports/pg_cells.md.

Sleep bench: the cell's data input comes from a kit inverter on VDDV (the gated block); the cell's own
supply is the always-on VDD; its output drives four kit inverters on a separate always-on source. The
sequence: awake with the output at v; the control goes to sleep; VDDV collapses to 0 V (a ramp, the worst
case: the gated block's outputs fall to 0); 10 µs asleep; VDDV comes back, the data input is restored, the
control wakes. The output must stay at v all along (no excursion past 10 % / 90 % of VDD).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from adept_slice import figures
from adept_slice.layout import cells
from adept_slice.layout.build import build
from adept_slice.layout.rules import kit_path
from adept_slice.paths import ROOT
from adept_slice.sim.char import cell_pex
from adept_slice.sim.pex import extract, instance
from adept_slice.sim.spice import CORNERS, LIB_CORNERS, header, run
from adept_slice.verify.faults import draw_patched, fault_dir, lvs_gds

STDCELL = ("libs.ref", "sg13g2_stdcell")
SLEEP_US = 10.0          # µs asleep
T_SLEEP = 10.0           # ns: control goes to sleep
T_COLLAPSE = 20.0        # ns: VDDV starts to fall
RAMP = 100.0             # ns: VDDV ramp down and up
HOLD_CORNERS = {"typ": LIB_CORNERS["typ"], "slow": LIB_CORNERS["slow"], "fast": LIB_CORNERS["fast"],
                "tt125": CORNERS["tt125"]}
# the fault files (deliberate test bugs) the report's fault sections apply, as the tests do, to a copy of the
# package: the generators themselves draw no faulty cell
FAULT_FILES = ROOT / "tests" / "fixtures" / "faults"


@dataclass
class Hold:
    cell: str
    corner: str
    value: int
    z_min: float          # V, over the whole run after the start
    z_max: float
    z_end: float
    leak_w: float         # always-on supply power while asleep with VDDV collapsed
    wake_ns: float | None  # control wakes -> data-path ready (c2ret: first input change propagates)
    vdd: float

    @property
    def held(self) -> bool:
        return self.z_min > 0.9 * self.vdd if self.value else self.z_max < 0.1 * self.vdd



T_HOLDSTATE = 5.0        # ns: c2ret's B input moves to the other value (a hold state, A != B) before sleep


def _drivers(name: str, v: int, V: float, a_change: float | None = None) -> tuple[dict, list[str]]:
    """The data inputs, each from a kit inverter on VDDV; returns (port -> net, source lines). c2ret (c2rret,
    its RESET_B high) starts with
    A = B = v (sets Z = v), then B flips, so that it sleeps and wakes in a hold state where the core's output
    depends on the retained Z. a_change (ns): A moves to the other value then (the wake-up bench, c2ret).
    rlat: GATE = 1 with D = v, then GATE = 0 and D flips (hold state, D != Q)."""
    if name in ("ohc", "ohc_iso"):
        levels = {"A": f"{V * (1 - v)}"}
    elif name in ("c2ret", "c2rret"):
        b = f"pwl(0 {V * (1 - v)} {T_HOLDSTATE}n {V * (1 - v)} {T_HOLDSTATE + 0.1}n {V * v})"
        a = f"{V * (1 - v)}"
        if a_change is not None:
            a = f"pwl(0 {V * (1 - v)} {a_change:.4f}n {V * (1 - v)} {a_change + 0.05:.4f}n {V * v})"
        levels = {"A": a, "B": b}
        if name == "c2rret":            # RESET_B high from a kit inverter on VDDV: it collapses and returns too
            levels["RESET_B"] = "0"
    elif name == "rlat" and a_change is None:
        # transparent with D = v (sets Q = v), GATE falls (holds), then D moves to the other value: it sleeps
        # and wakes holding, with D != Q, so that on wake-up the core's output is the retained Q
        g = f"pwl(0 0 {T_HOLDSTATE}n 0 {T_HOLDSTATE + 0.1}n {V})"
        dd = f"pwl(0 {V * (1 - v)} {T_HOLDSTATE + 1}n {V * (1 - v)} {T_HOLDSTATE + 1.1}n {V * v})"
        levels = {"D": dd, "GATE": g}
    else:
        raise ValueError(f"{name} has no sleep bench")
    nets, lines = {}, []
    for pin, src in levels.items():
        n = pin.lower()
        nets[pin] = n
        lines.append(f"V{n}in {n}in 0 {src}\nXD{n} {n} {n}in vddv 0 sg13g2_inv_1")
    return nets, lines


def hold_deck(name: str, pex: Path, corner, v: int, sleep_us: float = SLEEP_US, vddv_ramp: float = RAMP,
              wake_after: float = 50.0, input_after: float | None = None, switch: Path | None = None) -> str:
    """wake_after: ns from VDDV reaching 90 % to the control's rise. input_after (c2ret): A changes that long
    after VDDV reaches 90 % (with the control already up), and the delay to Z is measured. switch: an
    extracted header slice supplies VDDV instead of the ramp (SLEEP high over the same interval), so VDDV
    sinks only as far as the leakage of what hangs on it takes it."""
    V = corner.vdd
    t_up = T_COLLAPSE + RAMP + sleep_us * 1000.0
    t90 = t_up + 0.9 * vddv_ramp
    t_wake = t90 + wake_after
    t_end = max(t_up + vddv_ramp, t_wake) + 50.0
    t_in = None if input_after is None else t90 + input_after
    if t_in is not None:
        t_end = max(t_end, t_in + 20.0)
    nets, drivers = _drivers(name, v, V, t_in)
    probe = "" if t_in is None else (
        f"meas tran din trig v(a) val={V / 2} td={t_in - 0.1:.4f}n cross=1 "
        f"targ v(z) val={V / 2} td={t_in - 0.1:.4f}n cross=1\necho \"RESULT din $&din\"")
    nets.update({cells.get(name).logic.output: "z", "VDD": "vdd", "VDDV": "vddv", "VSS": "0", "SLEEP_B": "sb"})
    nets.update({a.name: a.name.lower() for a in cells.get(name).logic.aux})     # c2rret's ZC: left open
    loads = "\n".join(f"XL{k} y{k} z vload 0 sg13g2_inv_1" for k in range(4))
    sleep0, sleep1 = T_COLLAPSE + RAMP + 1000.0, t_up - 10.0
    if switch is None:
        vddv_supply = f"VVDDV vddv 0 pwl(0 {V} {T_COLLAPSE}n {V} {T_COLLAPSE + RAMP}n 0 {t_up}n 0 {t_up + vddv_ramp}n {V})"
    else:
        sw = "hdr_lv_x1"
        vddv_supply = (f"{switch.read_text()}\nVSLEEP sleep 0 pwl(0 0 {T_COLLAPSE}n 0 {T_COLLAPSE + 0.1}n {V} "
                       f"{t_up}n {V} {t_up + 0.1}n 0)\n"
                       + instance(switch, sw, "SW", {"VDD": "vdd", "VDDV": "vddv", "VSS": "0", "SLEEP": "sleep"}))
        probe += f"\nmeas tran vvlow find v(vddv) at={t_up - 10:.4f}n\necho \"RESULT vddv_end $&vvlow\""
    return f"""* {name} holds {v} through {sleep_us} us of sleep at {corner.name}
{header(corner)}
.include {kit_path(*STDCELL, 'spice', 'sg13g2_stdcell.spice')}
{pex.read_text()}
VVDD vdd 0 {V}
VLOAD vload 0 {V}
{vddv_supply}
VSB sb 0 pwl(0 {V} {T_SLEEP}n {V} {T_SLEEP + 0.1}n 0 {t_wake - 0.05:.4f}n 0 {t_wake + 0.05:.4f}n {V})
{chr(10).join(drivers)}
{instance(pex, name, 'DUT', nets)}
{loads}
.control
tran 0.1n {t_end:.4f}n 0 5n
meas tran zmin min v(z) from=2n to={(t_end if t_in is None else t_in - 0.1):.4f}n
meas tran zmax max v(z) from=2n to={(t_end if t_in is None else t_in - 0.1):.4f}n
meas tran zend find v(z) at={t_end - 1:.4f}n
meas tran il avg i(vvdd) from={sleep0}n to={sleep1}n
let p = -il*{V}
echo "RESULT zmin $&zmin"
echo "RESULT zmax $&zmax"
echo "RESULT zend $&zend"
echo "RESULT leak $&p"
{probe}
.endc
.end
"""


def hold(name: str, corner_key: str, v: int, pex: Path | None = None, sleep_us: float = SLEEP_US) -> Hold:
    c = HOLD_CORNERS[corner_key]
    r = run(hold_deck(name, pex or cell_pex(name), c, v, sleep_us), timeout=1200)
    return Hold(name, corner_key, v, r["zmin"], r["zmax"], r["zend"], r["leak"], None, c.vdd)


WAKE_RAMP = 0.2          # ns: VDDV back through a strong switch, for the wake-up time


def wake_time(name: str, corner_key: str, v: int, pex: Path | None = None, steps: int = 8) -> tuple[float, float]:
    """Wake-up time (ns): from VDDV reaching 90 % (SLEEP_B up with it) to the earliest input change that
    reaches Z within 10 % of the delay it has long after wake-up; by bisection on [0, 5] ns after a short
    sleep. Returns (wake-up time, settled delay)."""
    c = HOLD_CORNERS[corner_key]
    pex = pex or cell_pex(name)

    def delay(after):
        r = run(hold_deck(name, pex, c, v, 0.2, WAKE_RAMP, 0.0, input_after=after))
        return r["din"]
    ref = delay(5.0)
    ok = lambda after: delay(after) <= 1.1 * ref
    lo, hi = 0.0, 5.0
    if ok(lo):
        return 0.0, ref * 1e9
    for _ in range(steps):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if ok(mid) else (mid, hi)
    return hi, ref * 1e9


def variant_pex(name: str, tag: str, patch: Path, work: Path | None = None) -> tuple[Path, Path]:
    """(GDS, extracted netlist) of `name` drawn from a copy of the package with the fault file `patch` applied
    (verify.faults.draw_patched; the copy in `work`, a temporary folder by default), both kept apart from the
    cell's own under build/faults/<tag>/."""
    gds = draw_patched(patch, name, fault_dir(tag) / f"{name}.gds", work)
    return gds, extract(gds, name, fault_dir(tag) / "pex", mode="rc")


FO4 = 4                  # kit inverters on the output in the delay benches
REF_SLEW = 0.0966        # ns 20-80 % at the input


def _ramp(v0: float, v1: float, t: float) -> str:
    return f"pwl(0 {v0} {t}n {v0} {t + REF_SLEW / 0.6:.4f}n {v1})"


def _delay_deck(subckt: str, top: str, ports: dict, corner, edge: str, load: str) -> str:
    V = corner.vdd
    a0, a1 = (0, V) if edge == "rise" else (V, 0)
    x = f"XDUT {' '.join(ports.values())} {top}" if isinstance(ports, dict) else ports
    return f"""* {top} A {edge} at {corner.name}
{header(corner)}
.include {kit_path(*STDCELL, 'spice', 'sg13g2_stdcell.spice')}
{subckt}
VVDD vdd 0 {V}
VLOAD vload 0 {V}
VA a 0 {_ramp(a0, a1, 2.0)}
VSB sb 0 {V}
{x}
{load}
.control
tran 2p 12n 0 10p
meas tran d trig v(a) val={V / 2} td=1.9n {edge}=1 targ v(z) val={V / 2} td=1.9n {edge}=1
meas tran t1 when v(z)={0.2 * V} td=1.9n {edge}=1
meas tran t2 when v(z)={0.8 * V} td=1.9n {edge}=1
let tr = abs(t2 - t1)
echo "RESULT d $&d"
echo "RESULT t $&tr"
.endc
.end
"""


def kit_inverters() -> str:
    return "\n".join(f"XL{k} y{k} z vload 0 sg13g2_inv_1" for k in range(FO4))


def ohc_delays(corner_key: str = "typ") -> dict:
    """A -> Z (awake) with four kit inverters on Z, extracted ohc: delay and 20-80 % transition, ns."""
    c = HOLD_CORNERS[corner_key]
    pex = cell_pex("ohc")
    x = instance(pex, "ohc", "DUT", {"A": "a", "SLEEP_B": "sb", "Z": "z", "VDD": "vdd", "VDDV": "vdd", "VSS": "0"})
    out = {}
    for edge in ("rise", "fall"):
        r = run(_delay_deck(pex.read_text(), "ohc", x, c, edge, kit_inverters()))
        out[edge] = (r["d"] * 1e9, r["t"] * 1e9)
    return out


def _holding_schematic(buffered: bool, cdl: str) -> str:
    """The ohc schematic (the cell's CDL) with the output taken at the holding node H (buffered=False:
    I2 left out, Z is H) — the output-holding circuit of section 3, Power Gating Specific Cells, of
    "Physical Design Methodology of Power Gating Circuits for Standard-Cell-Based Design", as drawn, for the
    output-stage comparison."""
    body = cdl.replace(".SUBCKT ohc", ".SUBCKT ohcx")
    lines = []
    for l in body.splitlines():
        if l.upper().startswith("M"):
            f = l.split()
            if not buffered:
                if f[0] in ("MP2", "MN2"):
                    continue
                f = [("Z" if n == "H" else n) for n in f]
            l = "X" + " ".join(f)
        lines.append(l)
    return "\n".join(lines)


def output_stage_check(corner_key: str = "typ") -> list[dict]:
    """Schematic runs: the holding node as the output (seeds) against the buffered output, each driving four
    kit inverters and driving the Liberty-equivalent capacitance (4 x the kit inverter's pin capacitance).
    The NLDM model is only as good as the agreement of the two."""
    from adept_slice.sim.spice import load_pf
    c = HOLD_CORNERS[corner_key]
    cdl = cells.get("ohc").cdl.read_text()
    rows = []
    for buffered in (False, True):
        sub = _holding_schematic(buffered, cdl)
        x = "XDUT a sb z vdd vdd 0 ohcx"
        res = {}
        for tag, load in (("inv", kit_inverters()), ("cap", f"CL z 0 {load_pf() * 1e3:.4f}f")):
            for edge in ("rise", "fall"):
                r = run(_delay_deck(sub, "ohcx", x, c, edge, load))
                res[(tag, edge)] = (r["d"] * 1e9, r["t"] * 1e9)
        rows.append({"output": "Z buffered (I2)" if buffered else "holding node H (no I2)", "res": res})
    return rows


def sum_wl(name: str) -> float:
    """ΣW·L over the cell's devices (µm²), from its CDL."""
    import re
    tot = 0.0
    for l in cells.get(name).cdl.read_text().splitlines():
        m = re.search(r"\bw=([\d.]+)u\b.*\bl=([\d.]+)u", l, re.I)
        if l[:1].upper() == "M" and m:
            tot += float(m.group(1)) * float(m.group(2))
    return tot


# The seeds' table for the output-holding circuits (0.18 µm; quoted for context, not our results):
# name -> (area µm², delay ps, leakage pA)
SEED_OHC = {"seed: proposed (0.18 µm)": (1.78, 670, 19), "seed: floating-prevention (0.18 µm)": (2.09, 660, 73),
            "seed: leakage-feedback (0.18 µm)": (1.66, 180, 10900)}


def _kit_leak(cell: str) -> dict[str, float]:
    """leakage_power values (pW) by `when`, from the kit's typ Liberty."""
    import re
    text = kit_path(*STDCELL, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib").read_text()
    body = text[text.index(f"cell ({cell})"):]
    body = body[:body.index("\n  cell (")] if "\n  cell (" in body else body
    return {m.group(2): float(m.group(1)) for m in
            re.finditer(r"leakage_power \(\) \{\s*value : ([\d.eE+-]+);\s*when : \"([^\"]+)\";", body)}


def report(out: Path, progress=print, jobs: int = 4) -> Path:
    from concurrent.futures import ThreadPoolExecutor

    from adept_slice.sim.char import characterise
    from adept_slice.sim.equiv import equiv
    from adept_slice.verify.kit import kit_sizes

    def par(fn, items):
        with ThreadPoolExecutor(max(1, jobs)) as ex:
            return list(ex.map(lambda a: fn(*a), items))

    progress("pg-report: sleep benches (ohc, c2ret, c2rret) at 4 corners")
    holds = par(hold, [(n, c, v) for n in ("ohc", "c2ret", "c2rret") for c in HOLD_CORNERS for v in (1, 0)])
    progress("pg-report: sleep through an extracted header (hdr_lv_x1) instead of the ramp")
    from adept_slice.sim.switch import slice_pex
    sw = slice_pex("hdr_lv_x1")[0]
    switched = par(lambda n, c, v: (n, c, v, run(hold_deck(n, cell_pex(n), HOLD_CORNERS[c], v, switch=sw),
                                                 timeout=1200)),
                   [(n, c, v) for n in ("ohc", "c2ret") for c in ("typ", "tt125") for v in (1, 0)])
    progress("pg-report: ohc delays, output-stage comparison")
    dl = ohc_delays()
    stage = output_stage_check()
    progress("pg-report: keeper-contact fault")
    g_fault, fpex = variant_pex("ohc", "ohc_nokeeper", FAULT_FILES / "ohc_keeper_source_cont_removed.patch")
    lvs_fault = lvs_gds(g_fault, cells.get("ohc").cdl, "ohc", "ohc_nokeeper")
    fault_rows = par(lambda tag, p, us: (tag, us, hold("ohc", "tt125", 1, p, us)),
                     [("ohc", None, 10.0), ("ohc, keeper contact removed", fpex, 10.0),
                      ("ohc", None, 100.0), ("ohc, keeper contact removed", fpex, 100.0)])
    progress("pg-report: c2ret and c2rret wake-up")
    wakes = par(lambda n, c, v: (n, c, v, wake_time(n, c, v)),
                [(n, c, v) for n in ("c2ret", "c2rret") for c in ("typ", "slow", "fast") for v in (1, 0)])
    progress("pg-report: acel swapped-input fault")
    g_sw, pex_sw = variant_pex("acel", "acel_swapped", FAULT_FILES / "acel_inputs_swapped.patch")
    lvs_sw = lvs_gds(g_sw, cells.get("acel").cdl, "acel", "acel_swapped")
    eq_sw = equiv("acel", pex=pex_sw)
    eq_ok = equiv("acel")

    um2 = lambda n: build(n)[0].width * build(n)[0].height / 1e6
    kit = kit_sizes()
    sh = kit["sg13g2_sighold"]
    sh_leak = _kit_leak("sg13g2_sighold")
    V = HOLD_CORNERS["typ"].vdd
    hl = {(h.cell, h.corner, h.value): h for h in holds}
    L = ["# Power-gating interface cells", "",
         "Generated by `adept-slice pg-report` from Magic RC-extracted cells in ngspice (kit PSP models), except where "
         "a row says schematic or kit. Sleep bench: data inputs from kit inverters on VDDV; sleep control low at "
         f"{T_SLEEP:g} ns; VDDV ramps to 0 V over {RAMP:g} ns and stays there {SLEEP_US:g} µs; VDDV back, inputs "
         "restored, control high 50 ns later; Z drives four kit inverters on their own always-on supply. "
         "Held = Z never past 10 % / 90 % of VDD over the whole run (sleep, collapse and wake-up). Leakage = power "
         "from the always-on VDD averaged over the collapsed sleep.", "",
         "## ohc: output-holding cell", "",
         "| | area µm² | ΣW·L µm² | delay A→Z rise / fall ps | leakage holding 1 / 0 pA |", "|---|---|---|---|---|",
         f"| ohc (typ, 4 kit inverters) | {um2('ohc'):.2f} | {sum_wl('ohc'):.3f} | "
         f"{dl['rise'][0] * 1e3:.0f} / {dl['fall'][0] * 1e3:.0f} | "
         f"{hl[('ohc', 'typ', 1)].leak_w / V * 1e12:.1f} / {hl[('ohc', 'typ', 0)].leak_w / V * 1e12:.1f} |",
         f"| sg13g2_sighold (kit Liberty; a bus keeper, no A→Z path) | {sh[0] * sh[1]:.2f} | | | "
         f"{sh_leak.get('SH', 0) / V:.1f} / {sh_leak.get('!SH', 0) / V:.1f} |"]
    for k, (a, dly, lk) in SEED_OHC.items():
        L.append(f"| {k} | {a} | | {dly} | {lk} |")
    L += ["", "### Output stage: the holding node as the output, or buffered (schematic, typ)", "",
          "Delay and 20–80 % transition driving four kit inverters, and driving their Liberty capacitance "
          "(the load the NLDM tables and the Verilog delays assume).", "",
          "| output | load | rise delay / transition ps | fall delay / transition ps |", "|---|---|---|---|"]
    for row in stage:
        for tag, lab in (("inv", "4 kit inverters"), ("cap", "4 × kit inverter pin capacitance")):
            (dr, tr), (df, tf) = row["res"][(tag, "rise")], row["res"][(tag, "fall")]
            L.append(f"| {row['output']} | {lab} | {dr * 1e3:.0f} / {tr * 1e3:.0f} | {df * 1e3:.0f} / {tf * 1e3:.0f} |")
    L += ["", "## Hold through sleep", "",
          "| cell | corner | Z | Z range during the run V | held | sleep leakage pW |", "|---|---|---|---|---|---|"]
    for h in holds:
        L.append(f"| {h.cell} | {h.corner} | {h.value} | {h.z_min:.3f} … {h.z_max:.3f} | "
                 f"{'yes' if h.held else '**no**'} | {h.leak_w * 1e12:.1f} |")
    L += ["", "Through the switch: VDDV from an extracted hdr_lv_x1 turned off for the same 10 µs, with only the cell "
          "and its input drivers on VDDV, so VDDV sinks only as far as their leakage against the switch's takes it "
          "(the ramp above is the harder case: a full collapse).", "",
          "| cell | corner | Z | VDDV at the end of sleep V | Z range V | held |", "|---|---|---|---|---|---|"]
    for n, c, v, r in switched:
        V = HOLD_CORNERS[c].vdd
        ok = r["zmin"] > 0.9 * V if v else r["zmax"] < 0.1 * V
        L.append(f"| {n} | {c} | {v} | {r['vddv_end']:.2f} | {r['zmin']:.3f} … {r['zmax']:.3f} | "
                 f"{'yes' if ok else '**no**'} |")
    L += ["", "## Fault: the keeper's only contact removed (ohc, tt 125 °C)", "",
          "The faulted cell is drawn from a copy of the package with the deliberate test bug "
          f"`{_rel(FAULT_FILES / 'ohc_keeper_source_cont_removed.patch')}` applied; the generators draw no faulty cell.", "",
          f"LVS of the faulted cell against ohc.cdl: {'match (**not caught**)' if lvs_fault.ok else 'mismatch (caught)'}.", "",
          "| cell | sleep µs | Z range V | held | sleep leakage pW |", "|---|---|---|---|---|"]
    for tag, us, h in fault_rows:
        L.append(f"| {tag} | {us:g} | {h.z_min:.3f} … {h.z_max:.3f} | {'yes' if h.held else '**no**'} | "
                 f"{h.leak_w * 1e12:.0f} |")
    L += ["", "Without the keeper's source the holding node droops (junction leakage of the floating keeper "
          "diffusion slows it) and the cell's own inverter conducts: the sleep leakage rises by orders of magnitude "
          "within 10 µs, and Z is lost within 100 µs.", "",
          "## c2ret, c2rret: retention C-elements", "",
          "Sleep bench as above, entered and left in a hold state (A = Z, B = not Z) so that on wake-up the core's "
          "output depends on the retained Z (c2rret: its kept H). Wake-up time: VDDV back in "
          f"{WAKE_RAMP:g} ns with SLEEP_B up at 90 %; the time from then to the earliest change of A that reaches Z "
          "within 10 % of its settled delay.", "",
          "| cell | corner | Z | wake-up ns | settled A→Z delay ps |", "|---|---|---|---|---|"]
    for n, c, v, (w, ref) in wakes:
        L.append(f"| {n} | {c} | {v} | {w:.2f} | {ref * 1e3:.0f} |")
    c2t = characterise("c2", "typ", jobs=jobs)
    c2rt = characterise("c2ret", "typ", jobs=jobs)
    avg = lambda r: sum(l["watts"] for l in r.leakage) / len(r.leakage)
    sleep_avg = (hl[("c2ret", "typ", 1)].leak_w + hl[("c2ret", "typ", 0)].leak_w) / 2
    L += ["", "| typ, 25 °C | area µm² | leakage pW (average over states) |", "|---|---|---|",
          f"| c2ret asleep, VDDV collapsed (state kept) | {um2('c2ret'):.2f} | {sleep_avg * 1e12:.1f} |",
          f"| c2ret awake | {um2('c2ret'):.2f} | {avg(c2rt) * 1e12:.1f} |",
          f"| c2 on VDD, never gated (state kept) | {um2('c2'):.2f} | {avg(c2t) * 1e12:.1f} |",
          f"| c2 in a gated block, asleep | {um2('c2'):.2f} | only its share of the switch's off current; state lost |",
          "", f"Asleep, c2ret draws {sleep_avg / avg(c2t):.2f}× the leakage of a c2 kept on VDD, on "
          f"{um2('c2ret') / um2('c2'):.1f}× its area: by itself it saves nothing over a c2 left on VDD; what it buys is "
          "that the state can live inside a gated block, so the block's other cells switch off with it.",
          "", "## acel: asymmetric C-element, swapped-input fault", "",
          "The faulted cell is drawn from a copy of the package with the deliberate test bug "
          f"`{_rel(FAULT_FILES / 'acel_inputs_swapped.patch')}` applied.", "",
          f"- acel as drawn: equiv {'passes' if eq_ok.ok else '**fails**'} ({eq_ok.detail}).",
          f"- P and M pins swapped in the layout: LVS {'mismatch (caught)' if not lvs_sw.ok else 'match (**not caught**)'}, "
          f"equiv {'fails (caught)' if not eq_sw.ok else 'passes (**not caught**)'}: {eq_sw.detail}."]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    figures.save(out, _figures(hl, fault_rows, lvs_fault, um2, sh, sh_leak, dl, sleep_avg, avg(c2t), avg(c2rt),
                               eq_ok, lvs_sw, eq_sw), "adept-slice pg-report")
    return out


def _rel(p: Path) -> str:
    return p.relative_to(ROOT).as_posix()


def _us_list(us: list[float]) -> str:
    s = [f"{u:g}" for u in sorted(us)]
    return (" and ".join(s) if len(s) < 3 else ", ".join(s[:-1]) + " and " + s[-1]) + " µs"


def keeper_fault_figures(rows: list[tuple[float, bool]]) -> dict:
    """(sleep µs, held) of the faulted cell's rows -> the smallest sleep time at which Z was lost (None when held
    at every one) and a text that says which were held and which lost."""
    held = [us for us, ok in rows if ok]
    lost = [us for us, ok in rows if not ok]
    first = min(lost) if lost else None
    if first is None:
        text = f"held at {_us_list(held)}"
    else:
        before = [us for us in held if us < first]
        text = (f"held at {_us_list(before)}, " if before else "") + f"lost by {first:g} µs"
        after = [us for us in held if us > first]
        if after:
            text += f" (held again at {_us_list(after)})"
    return {"lost_by_us": first, "lost_by_us_text": text}


def _figures(hl, fault_rows, lvs_fault, um2, sh, sh_leak, dl, sleep_avg, c2_leak, c2ret_awake, eq_ok, lvs_sw,
             eq_sw) -> dict:
    """reports/pg_cells.json: the same values the Markdown shows, from the same run."""
    Vt = HOLD_CORNERS["typ"].vdd
    ohc_area, sh_area = um2("ohc"), sh[0] * sh[1]
    kf = keeper_fault_figures([(us, h.held) for tag, us, h in fault_rows if tag == "ohc, keeper contact removed"])
    return {
        "ohc": {
            "area_um2": ohc_area,
            "sum_wl_um2": sum_wl("ohc"),
            "area_ratio_sighold": ohc_area / sh_area,
            "delay_ps": {"rise": dl["rise"][0] * 1e3, "fall": dl["fall"][0] * 1e3},
            "leak_pA_typ": {"hold1": hl[("ohc", "typ", 1)].leak_w / Vt * 1e12,
                            "hold0": hl[("ohc", "typ", 0)].leak_w / Vt * 1e12},
            "leak_pW_tt125": {"hold1": hl[("ohc", "tt125", 1)].leak_w * 1e12,
                              "hold0": hl[("ohc", "tt125", 0)].leak_w * 1e12},
            "held_all": all(h.held for (c, _, _), h in hl.items() if c == "ohc"),
            "keeper_fault": dict(kf, lvs_caught=not lvs_fault.ok),
        },
        "sighold": {"area_um2": sh_area,
                    "leak_pA_typ": {"hold1": sh_leak.get("SH", 0) / Vt, "hold0": sh_leak.get("!SH", 0) / Vt}},
        "c2ret": {
            "area_um2": um2("c2ret"),
            "area_ratio_c2": um2("c2ret") / um2("c2"),
            "asleep_leak_pW": sleep_avg * 1e12,
            "awake_leak_pW": c2ret_awake * 1e12,
            "asleep_leak_ratio_c2": sleep_avg / c2_leak,
            "held_all": all(h.held for (c, _, _), h in hl.items() if c == "c2ret"),
        },
        "c2": {"area_um2": um2("c2"), "leak_pW": c2_leak * 1e12},
        "c2rret": {"held_all": all(h.held for (c, _, _), h in hl.items() if c == "c2rret")},
        "acel": {"equiv_ok": eq_ok.ok, "swapped": {"lvs_caught": not lvs_sw.ok, "equiv_caught": not eq_sw.ok}},
    }
