"""Block decks of the model: the blocks of the read path at one corner, each alone, and for the
timing together in the read bench's own circuit.

Every deck includes the corner's header and the netlist that signoff hands the bench, so the
column is its extraction wherever it is drawn."""

import os
import re
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# supplies of the read-failure curve, with the corner's own supply added
SUPPLIES = (0.6, 0.7, 0.8, 1.0, 1.32)

# sampled copies of each block in the mismatch decks
CELL_SAMPLES = 24
REPLICA_SAMPLES = 12
AMPLIFIER_SAMPLES = 16

# word line levels of the nominal current tables, above 0
WORD_LINE_LEVELS = 10

# shares of the supply at which the word line edges are taken
EDGE_LEVELS = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98)

# start of the replica bitline's sink
REPLICA_SINK_START = 0.1e-9

# replica bitline wire, as the read bench loads it
RBL_WIRE = "xrbl_wire {node} 0 cparasitic c={{9.7e-15/cap_cpara}}"


def supplies(corner_vdd):
    """The curve's supplies and the corner's own. MODEL_SUPPLIES (volts, blank-separated) replaces
    the curve's, for the low-supply check outside CI."""
    chosen = SUPPLIES
    if os.environ.get("MODEL_SUPPLIES"):
        chosen = tuple(float(value) for value in os.environ["MODEL_SUPPLIES"].split())
    return sorted(set(chosen) | {round(corner_vdd, 3)})


def mismatch_header(header_text):
    """The corner's header with the MOS sections swapped for the kit's mismatch sections, so
    every device instance draws its own threshold, mobility and size deviations."""
    swapped, count = re.subn(r"^(\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+)(mos_\w+?)\s*$",
                             lambda match: match.group(1) + match.group(2) + "_mismatch",
                             header_text, flags=re.MULTILINE)
    if count != 2:
        raise spice.SimulationError(f"header: {count} MOS sections found where 2 were expected")
    return swapped


def column_node(netlist_text, cell, net):
    """A storage node of the column: the extraction names xcell3/q xcell3_q."""
    drawn = re.search(rf"\bxcell{cell}_{net}\b", netlist_text) is not None
    return f"xcol.xcell{cell}{'_' if drawn else '.'}{net}"


def opening(title, header, netlist):
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", STDCELLS, ""])


def static_deck(header, netlist, corner_vdd):
    """Nominal read current of a cell against its bitline and word line voltages (both sides),
    the replica's discharge current likewise, and the detector's output."""
    lines = [opening("cell and replica currents against bitline and word line voltage", header, netlist)]
    lines += ["vsweep sweep 0 {vdd}", "vhigh high 0 {vdd}", "vword word 0 {vdd}",
              # the cell holding 0 on its bl side is read through bl, its twin through blb
              "vbl sweep bl 0", "xleft bl high word high 0 bitcell", ".nodeset v(xleft.q)=0 v(xleft.qb)={vdd}",
              "vblb sweep blb 0", "xright high blb word high 0 bitcell", ".nodeset v(xright.q)={vdd} v(xright.qb)=0",
              "vrbl sweep rbl 0", "xreplica word high rbl done high high 0 replica",
              ".control", "set num_threads=1", "set wr_singlescale"]
    for supply in supplies(corner_vdd):
        key = f"{supply:.3f}"
        lines += [f"alterparam vdd = {supply}", "reset",
                  f"dc vsweep {supply} 0 -0.01 vword 0 {supply} {supply / WORD_LINE_LEVELS:.5f}",
                  f"wrdata nominal_{key}.txt i(vbl) i(vblb) i(vrbl) v(done)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cell_sample_deck(header, netlist, corner_vdd):
    """Read currents of sampled cells, each copy with its own mismatch draw, word line at VDD,
    on a coarse bitline sweep."""
    lines = [opening("sampled cell read currents", header, netlist)]
    lines += ["vsweep sweep 0 {vdd}", "vhigh high 0 {vdd}"]
    for index in range(CELL_SAMPLES):
        lines += [f"vbl{index} sweep bl{index} 0", f"xleft{index} bl{index} high high high 0 bitcell",
                  f".nodeset v(xleft{index}.q)=0 v(xleft{index}.qb)={{vdd}}",
                  f"vblb{index} sweep blb{index} 0", f"xright{index} high blb{index} high high 0 bitcell",
                  f".nodeset v(xright{index}.q)={{vdd}} v(xright{index}.qb)=0"]
    vectors = [f"i(vbl{index})" for index in range(CELL_SAMPLES)] + [f"i(vblb{index})" for index in range(CELL_SAMPLES)]
    lines += [".control", "set num_threads=1", "set wr_singlescale"]
    for supply in supplies(corner_vdd):
        key = f"{supply:.3f}"
        lines += [f"alterparam vdd = {supply}", "reset", f"dc vsweep {supply} 0 -{supply / 8:.5f}",
                  f"wrdata cells_{key}.txt " + " ".join(vectors)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def replica_sample_deck(header, netlist, corner_vdd, trips):
    """Sampled replicas on a fine sweep of the replica bitline around the nominal detector
    threshold: the spread of the threshold and of the discharge current there."""
    lines = [opening("sampled replicas around the detector threshold", header, netlist)]
    lines += ["vsweep sweep 0 {vdd}", "vhigh high 0 {vdd}"]
    for index in range(REPLICA_SAMPLES):
        lines += [f"vrbl{index} sweep rbl{index} 0", f"xreplica{index} high high rbl{index} done{index} high high 0 replica"]
    vectors = [f"i(vrbl{index})" for index in range(REPLICA_SAMPLES)] + [f"v(done{index})" for index in range(REPLICA_SAMPLES)]
    lines += [".control", "set num_threads=1", "set wr_singlescale"]
    for supply in supplies(corner_vdd):
        key = f"{supply:.3f}"
        trip = trips[key]
        lines += [f"alterparam vdd = {supply}", "reset", f"dc vsweep {trip + 0.08:.4f} {trip - 0.08:.4f} -0.002",
                  f"wrdata replicas_{key}.txt " + " ".join(vectors)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def column_states(netlist_text):
    """The column's cells alternating, 0 on bl in the even rows, as .ic pairs."""
    states = []
    for cell in range(16):
        zero_on_bl = cell % 2 == 0
        states.append((column_node(netlist_text, cell, "q"), f"{{{0 if zero_on_bl else 1}*vdd}}"))
        states.append((column_node(netlist_text, cell, "qb"), f"{{{1 if zero_on_bl else 0}*vdd}}"))
    return states


SLEEP_AWAKE = [("xsleep.grant", "0"), ("xsleep.grant_n", "{vdd}"), ("xsleep.ready_q", "{vdd}"),
               ("xsleep.ready_qn", "0"), ("xsleep.act_q", "0"), ("xsleep.act_qn", "{vdd}"),
               ("xsleep.armed", "{vdd}"), ("xsleep.armed_n", "0"), ("xsleep.mx_s_n", "{vdd}"),
               ("xsleep.mx_a_n", "{vdd}")]


def ic_lines(states):
    return [".ic " + " ".join(f"v({node})={value}" for node, value in states[start:start + 6])
            for start in range(0, len(states), 6)]


def bitline_deck(header, netlist, corner_vdd, amps):
    """Capacitance of the read bitline against its voltage: the column as the read sees it up to
    sense enable (word lines low, precharge off, amplifier isolation open, write driver idle),
    discharged from VDD by a constant current equal to the nominal read current at that supply.
    The rate matters, because before sae the amplifier's latch pair passes charge from blb to
    bl, so the capacitance is taken at the read's own current."""
    netlist_text = Path(netlist).read_text()
    lines = [opening("bitline capacitance at the read current", header, netlist)]
    lines += ["vhigh high 0 {vdd}", "vlow low 0 0",
              f"xcol bl blb {' '.join(['low'] * 16)} high low out outb high high 0 column",
              "xwrite low low high low bl blb high high 0 write_driver",
              "isink bl 0 pwl(0 0 0.1n 0 0.11n {sink})", ".param sink=1u"]
    lines += ic_lines(column_states(netlist_text) + [("bl", "{vdd}"), ("blb", "{vdd}")])
    lines += [".option reltol=1e-3 rshunt=1e12", ".control", "set num_threads=1", "set wr_singlescale"]
    for supply in supplies(corner_vdd):
        key = f"{supply:.3f}"
        # long enough for the line to fall to a tenth of the supply
        stop = 0.1e-9 + 40e-15 * supply * 0.95 / amps[key]
        lines += [f"alterparam vdd = {supply}", f"alterparam sink = {amps[key]:.6g}", "reset",
                  f"tran {stop / 400:.4g} {stop:.4g}", f"wrdata bitline_{key}.txt v(bl)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def replica_line_deck(header, netlist, supply, amps):
    """Capacitance of the replica bitline against its voltage: the replica with its wire, the
    sleep control's sense input and the control's gates on done, discharged from VDD by a
    constant current equal to the nominal replica current, at one supply. Nothing on it
    conducts, so one rate serves every supply. Sixteen cells take the line down in a few tens
    of ps, so the sink turns on within 1 ps and the run is sampled finely, or the top of the
    swing would be lost in the sink's own edge."""
    lines = [opening("replica bitline capacitance", header, netlist)]
    lines += ["vhigh high 0 {vdd}", "vlow low 0 0",
              "xreplica low high rbl done high high 0 replica", RBL_WIRE.format(node="rbl"),
              "xsleep low high low low high rbl low act rst ready clamp iso small_n big_n vclamp high 0 sleep_control",
              # the control's gates on done: done latch, sae gate and write timer
              "xdone_load_n 0 done 0 0 sg13_lv_nmos w=7.5u l=0.13u",
              "xdone_load_p high done high high sg13_lv_pmos w=1.05u l=0.13u",
              "xdone_timer_n 0 done 0 0 sg13_lv_nmos w=0.15u l=0.50u",
              "xdone_timer_p high done high high sg13_lv_pmos w=0.30u l=0.50u",
              f"isink rbl 0 pwl(0 0 {REPLICA_SINK_START} 0 {REPLICA_SINK_START + 1e-12} {amps:.6g})"]
    lines += ic_lines(SLEEP_AWAKE + [("rbl", "{vdd}")])
    stop = REPLICA_SINK_START + 60e-15 * supply * 0.95 / amps
    lines += [".option reltol=1e-3 rshunt=1e12", ".control", "set num_threads=1", "set wr_singlescale",
              f"alterparam vdd = {supply}", "reset", f"tran {stop / 1000:.4g} {stop:.4g}",
              "wrdata replica_line.txt v(rbl)", ".endc", ".end", ""]
    return "\n".join(lines)


def drawn_column(netlist_text):
    """True where the column is its extraction, whose storage nodes are named xcell3_q."""
    return re.search(r"\bxcell0_q\b", netlist_text) is not None


def read_bench_circuit(netlist_text):
    """The read bench's circuit, its start states and its numerical options, without its title,
    includes, stimulus, saves, analysis and measures. The storage nodes of the column take the
    extraction's names where the column is drawn."""
    lines = (ROOT / "benches" / "read.sp").read_text().splitlines()
    kept = []
    for line in lines[1:]:
        lowered = line.lower()
        if lowered.startswith(".tran") or lowered.startswith(".control"):
            break
        if lowered.startswith((".include", ".save")) or lowered.split()[:1] in (["vclk_src"], ["vwe_src"], ["vd_src"]):
            continue
        kept.append(line)
    if not any(line.startswith("xcolumn ") for line in kept) or not any(line.startswith(".ic") for line in kept):
        raise spice.SimulationError("read bench: its column or start states were not found")
    body = "\n".join(kept)
    if drawn_column(netlist_text):
        body = re.sub(r"xcolumn\.xcell(\d+)\.(qb?)\b", r"xcolumn.xcell\1_\2", body)
    return body


# times of the timing deck's accesses (s): write enable up, write edge, clock low, write enable
# down, read edge, clock low, end. The corner's supply has the read bench's write and read. The
# other supplies have a read alone, which halves their cost, in a cycle that leaves the read
# three paces to settle.
CYCLE = (0.5e-9, 2e-9, 6e-9, 7e-9, 10e-9, 14e-9, 16e-9)
READ_CYCLE = (None, None, None, None, 0.5e-9, 1.5e-9, 3.5e-9)
INPUT_EDGE = 50e-12

# largest step of a run that starts below the corner's supply, whose cycles all last several ns;
# at ss_cold its edges moved by 1% against a 0.13 ns step, for half the CPU, and a 1 ns step
# stalled on vdd at fs_hot
LOW_RUN_STEP = 0.25e-9

# time over which the timing deck moves from one supply to the next, and then waits
SUPPLY_RAMP = 2e-9
SUPPLY_SETTLE = 1e-9


def timing_schedules(corner_vdd, pace):
    """Start time, supply, pace and cycle of each access of the two timing runs. The
    first starts at the corner's supply from the start states, exactly as the read bench, and
    goes on to the supplies above it. The second starts at the lowest supply and climbs to the
    highest one below the corner's. The supply only ever rises inside a run, because a falling
    one would leave the gated rail above it, with nothing but leakage to bring it down."""
    corner = round(corner_vdd, 3)
    upper = [corner] + [supply for supply in supplies(corner_vdd) if supply > corner]
    lower = [supply for supply in supplies(corner_vdd) if supply < corner]
    schedules = []
    for part in (upper, lower):
        if not part:
            continue
        schedule, time = [], 0.0
        for supply in part:
            scale, cycle = (1.0, CYCLE) if supply == corner else (pace[f"{supply:.3f}"], READ_CYCLE)
            if schedule:
                time += SUPPLY_RAMP + SUPPLY_SETTLE * scale
            schedule.append((time, supply, scale, cycle))
            time += cycle[-1] * scale
        schedules.append((schedule, time))
    return schedules


def _supply_points(schedule):
    points = [(0.0, schedule[0][1])]
    for (start, supply, scale, _), previous in zip(schedule[1:], schedule):
        ramp_start = previous[0] + previous[3][-1] * previous[2]
        points += [(ramp_start, previous[1]), (ramp_start + SUPPLY_RAMP, supply)]
    return points


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def timing_deck(header, netlist, thresholds, schedule, stop):
    """Word line and replica word line edges, replica discharge and sense enable of reads of
    word 15 on the read bench's own circuit: the column in place, the write driver, the output
    latch, the header, the access state's flip-flop and the same loads. The read bench times its fourth
    access, a read of 0 after a write of 0 over a 1, so in a run that starts at the corner's
    supply word 15 starts at 1 and is written and read in the bench's 8 ns cycle. A run then
    moves the supply up to each of the next supplies of its schedule and reads again there,
    stretched by the supply's pace, because a start from the operating point costs as much as
    an access. Besides the edges the deck gives the bitlines' level as the word line starts to
    rise, lifted above the rail by the precharge gates' coupling, and the level of the high
    bitline, which the cell leaves alone, at the replica's crossing, at done and at sae."""
    netlist_text = Path(netlist).read_text()
    circuit = read_bench_circuit(netlist_text)
    bench_start = schedule[0][3] == CYCLE
    if bench_start:
        separator = "_" if drawn_column(netlist_text) else "."
        cell, cell_bar = f"xcolumn.xcell15{separator}q", f"xcolumn.xcell15{separator}qb"
        flipped = f"v({cell})={{vdd}} v({cell_bar})=0"
        circuit, count = re.subn(rf"v\({re.escape(cell)}\)=0 v\({re.escape(cell_bar)}\)={{vdd}}", flipped, circuit)
        if count != 1:
            raise spice.SimulationError("read bench: the start state of the cell under test was not found")

    # the supplies follow the schedule
    rail = _pwl(_supply_points(schedule))
    for source in ("vsupply vdd_src", "vio vdd_io", "vhigh_src high_src"):
        circuit, count = re.subn(rf"^{source} 0 {{vdd}}$", f"{source} 0 {rail}", circuit, flags=re.MULTILINE)
        if count != 1:
            raise spice.SimulationError(f"read bench: source '{source}' not found at the supply")

    # the bench's 50 ps input edges at every supply, only their times stretch
    clock, write_enable = [(0.0, 0.0)], [(0.0, 0.0)]
    for start, supply, scale, cycle in schedule:
        we_up, write, clock_low, we_down, read, read_low, _ = (None if time is None else start + time * scale
                                                               for time in cycle)
        if write is not None:
            clock += [(write, 0.0), (write + INPUT_EDGE, supply), (clock_low, supply), (clock_low + INPUT_EDGE, 0.0)]
            write_enable += [(we_up, 0.0), (we_up + INPUT_EDGE, supply), (we_down, supply),
                             (we_down + INPUT_EDGE, 0.0)]
        clock += [(read, 0.0), (read + INPUT_EDGE, supply), (read_low, supply), (read_low + INPUT_EDGE, 0.0)]
    lines = [opening("reads of word 15 on the read bench's circuit, timing", header, netlist), circuit,
             f"vclk_src clk_src 0 {_pwl(clock)}",
             f"vwe_src we_src 0 {_pwl(write_enable) if len(write_enable) > 1 else 0}", "vd_src d_src 0 0",
             ".save v(wl15) v(rwl) v(rbl) v(done) v(sae) v(bl) v(blb)",
             ".control", "set num_threads=1"]
    # the start states at the first supply, and the bench's largest step where it starts as the bench
    largest = 0.1e-9 if bench_start else LOW_RUN_STEP
    lines += [f"alterparam vdd = {schedule[0][1]}", "reset", f"tran 0.5n {stop:.6g} 0 {largest:.4g}"]
    for start, supply, scale, cycle in schedule:
        key = f"{supply:.3f}".replace(".", "v")
        after = f"td={start + cycle[4] * scale:.6g}"
        lines += [f"let half = {supply / 2}",
                  f"let trip = {thresholds[f'{supply:.3f}']}",
                  "unlet t_cross t_done t_sae",
                  f"meas tran t_cross when v(rbl)=$&trip fall=1 {after}",
                  f"meas tran t_done when v(done)=$&half rise=1 {after}",
                  f"meas tran t_sae when v(sae)=$&half rise=1 {after}"]
        for edge in ("cross", "done", "sae"):
            lines.append(f"echo timing_{key}_{edge} = $&t_{edge}")
        for line in ("wl15", "rwl"):
            for level in EDGE_LEVELS:
                name = f"t_{line}_{round(level * 100)}"
                lines += [f"unlet {name}", f"meas tran {name} when v({line})={level * supply:.5f} rise=1 {after}",
                          f"echo timing_{key}_{line}_{round(level * 100)} = $&{name}"]
        # levels as the word lines start, and of the high line at the crossing, at done and at sae
        first = round(EDGE_LEVELS[0] * 100)
        for name, line, at in (("bl_start", "bl", f"t_wl15_{first}"), ("rbl_start", "rbl", f"t_rwl_{first}"),
                               ("high_cross", "blb", "t_cross"), ("high_done", "blb", "t_done"),
                               ("high_sense", "blb", "t_sae")):
            lines += [f"unlet {name}", f"meas tran {name} find v({line}) at=$&{at}",
                      f"echo timing_{key}_{name} = $&{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def offset_deck(header, netlist, supply, c_bitline, count, span, steps):
    """Offset of each of `count` sampled sense amplifiers by bisection on the split, in one run so
    that the kit and the netlist are read once: at each step every copy decides on the middle of
    its interval, its bl at VDD and its blb at VDD minus the split where that is positive, and the
    other way round where it is negative. The bitlines are held by the kit's resistors through
    the sense edge, which reaches every copy from one kit buffer like the control's driver. The
    run prints each copy's final interval and the number of decisions that did not resolve."""
    lines = [opening("sense amplifier offsets by bisection, mismatch samples", header, netlist)]
    lines += ["vsupply vdd 0 {vdd}",
              "vsae_src sae_src 0 pwl(0 0 0.5n 0 0.55n {vdd})",
              "xdrv_sae sae sae_src vdd 0 sg13g2_buf_4"]
    for index in range(count):
        for side in ("bl", "blb"):
            lines += [f"v{side}{index} {side}_src{index} 0 {{vdd}}",
                      f"x{side}_res{index} {side}_src{index} {side}{index} Rparasitic r=2k",
                      f"x{side}_cap{index} {side}{index} 0 cparasitic c={{{c_bitline:.4g}/cap_cpara}}"]
        lines.append(f"xsense{index} bl{index} blb{index} sae vdd out{index} outb{index} vdd vdd 0 sense_amp")
    lines += [".control", "set num_threads=1", f"alterparam vdd = {supply}", "reset", "set unresolved = 0"]
    # the intervals live in variables, because each analysis makes a new plot of vectors
    for index in range(count):
        lines += [f"set low{index} = {-span}", f"set high{index} = {span}"]
    for _ in range(steps):
        for index in range(count):
            lines += [f"let middle = ($low{index} + $high{index}) / 2",
                      f"let level = {supply} + (middle - abs(middle)) / 2",
                      f"alter vbl{index} dc = $&level",
                      f"let level = {supply} - (middle + abs(middle)) / 2",
                      f"alter vblb{index} dc = $&level",
                      f"set middle{index} = $&middle"]
        lines.append("tran 10p 2n")
        for index in range(count):
            lines += [f"meas tran out{index} find v(out{index}) at=1.9n",
                      f"meas tran outb{index} find v(outb{index}) at=1.9n",
                      f"let blb_low = out{index} gt outb{index}",
                      f"let missed = $unresolved + (abs(out{index} - outb{index}) lt {supply / 2})",
                      "set unresolved = $&missed",
                      f"let bound = blb_low * $middle{index} + (1 - blb_low) * $high{index}",
                      f"set high{index} = $&bound",
                      f"let bound = blb_low * $low{index} + (1 - blb_low) * $middle{index}",
                      f"set low{index} = $&bound"]
    for index in range(count):
        lines += [f"echo offset_low_{index} = $low{index}", f"echo offset_high_{index} = $high{index}"]
    lines += ["echo offset_unresolved = $unresolved", ".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(header, netlist, corner_vdd):
    """Input-referred noise density of the sense amplifier biased at its decision point (both
    bitlines at VDD, sae at half supply, so the isolation devices conduct while the latch pair
    and tail already carry current), and the gain from bl to the latch nodes' difference, whose
    bandwidth limits the integration. This is an estimate: the latch regenerates in transient,
    where ngspice's devices are silent, and ngspice has no periodic noise analysis."""
    lines = [opening("sense amplifier noise at its decision point", header, netlist)]
    lines += ["vsupply vdd 0 {vdd}",
              "vin bl 0 dc {vdd} ac 1",
              "vref blb 0 {vdd}",
              "vsae sae 0 {vdd/2}",
              "xsense bl blb sae vdd out outb vdd vdd 0 sense_amp",
              ".control", "set num_threads=1", "set wr_singlescale"]
    for supply in supplies(corner_vdd):
        key = f"{supply:.3f}"
        lines += [f"alterparam vdd = {supply}", "reset",
                  "noise v(xsense.latch, xsense.latchb) vin dec 20 1e6 1e10",
                  "setplot previous",
                  f"wrdata noise_{key}.txt inoise_spectrum",
                  "ac dec 20 1e6 1e10",
                  f"wrdata gain_{key}.txt mag(v(xsense.latch) - v(xsense.latchb))"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
