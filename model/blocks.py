"""Block decks of the model: each block of the read path simulated alone at one corner.

Every deck includes the corner's header and the netlist that signoff hands the bench, so the
column is its extraction wherever it is drawn."""

import os
import re
from pathlib import Path

from . import spice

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


def column_wires(netlist_text, nets=("sae", "pre_n")):
    """Extracted capacitance on each named net of the column (every capacitor of the column's
    subcircuit with the net on a terminal), zero where the column is a schematic."""
    match = re.search(r"^\.subckt column .*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    totals = {net: 0.0 for net in nets}
    if match is None:
        raise spice.SimulationError("netlist: no column subcircuit")
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC":
            value = spice_value(fields[3])
            for net in nets:
                if net in fields[1:3]:
                    totals[net] += value
    return totals


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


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
    bl, so the capacitance is taken at the read's own current and the droop of blb with it."""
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
                  f"tran {stop / 400:.4g} {stop:.4g}", f"wrdata bitline_{key}.txt v(bl) v(blb)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def replica_line_deck(header, netlist, supply, amps):
    """Capacitance of the replica bitline against its voltage: the replica with its wire and the
    sleep control's sense input, discharged from VDD by a constant current equal to the nominal
    replica current, at one supply. Nothing on it conducts, so one rate serves every supply."""
    lines = [opening("replica bitline capacitance", header, netlist)]
    lines += ["vhigh high 0 {vdd}", "vlow low 0 0",
              "xreplica low high rbl done high high 0 replica", RBL_WIRE.format(node="rbl"),
              "xsleep low high low done high rbl act rst ready clamp iso small_n big_n vclamp high 0 sleep_control",
              f"isink rbl 0 pwl(0 0 0.1n 0 0.11n {amps:.6g})"]
    lines += ic_lines(SLEEP_AWAKE + [("rbl", "{vdd}")])
    stop = 0.1e-9 + 60e-15 * supply * 0.95 / amps
    lines += [".option reltol=1e-3 rshunt=1e12", ".control", "set num_threads=1", "set wr_singlescale",
              f"alterparam vdd = {supply}", "reset", f"tran {stop / 400:.4g} {stop:.4g}",
              "wrdata replica_line.txt v(rbl)", ".endc", ".end", ""]
    return "\n".join(lines)


def timing_deck(header, netlist, corner_vdd, thresholds, slowness, stretch=1.0):
    """Word line and replica word line edges, replica discharge and sense enable of one read of
    word 15, from the blocks of the read path that time it: sleep control, header, control, row
    decoder and replica, driven as in the read bench. The column, the write driver and the
    output latch are left out and stand as their gate loads, so the bitlines play no part: with
    sixteen columns, 16 access gate pairs and 22.4 fF of wire on word line 15, sixteen
    amplifiers on sae, sixteen precharges on pre_n, write drivers and output latches."""
    wires = column_wires(Path(netlist).read_text())
    lines = [opening("read timing of sleep control, control, decoder and replica", header, netlist)]
    lines += [
        "vsupply vdd_src 0 {vdd}",
        "xsupply_r vdd_src vdd Rparasitic r=2",
        "vio vdd_io 0 {vdd}",
        "vclk_src clk_src 0 pwl(0 0 0.5n 0 0.55n {vdd})",
        "vhigh_src high_src 0 {vdd}",
        "vlow_src low_src 0 0",
        "xdrv_clk clk clk_src vdd_io 0 sg13g2_buf_1",
        "xdrv_we we low_src vdd_io 0 sg13g2_buf_1",
        "xdrv_ce ce high_src vdd_io 0 sg13g2_buf_1",
        "xdrv_a a15 high_src vdd_io 0 sg13g2_buf_1",
        "xdrv_sleep sleep low_src vdd_io 0 sg13g2_buf_1",
        "xsleep clk ce sleep finished vvdd rbl act rst ready clamp iso small_n big_n vclamp vdd 0 sleep_control",
        "xheader small_n big_n vclamp vvdd vdd 0 header",
        "xcontrol act we a15 a15 a15 a15 done rwl ready al0 al1 al2 al3 hold hold_n wl_en pre_n wr_en sae sae_n finished vvdd vdd 0 control",
        "xdecoder al0 al1 al2 al3 wl_en clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vvdd vdd 0 row_decoder",
        "xreplica rwl pre_n rbl done vvdd vdd 0 replica",
        RBL_WIRE.format(node="rbl"),
        "xwl_load 0 wl15 0 0 sg13_lv_nmos w=9.92u l=0.13u",
        "xwl_wire wl15 0 cparasitic c={22.4e-15/cap_cpara}",
        "xrwl_load 0 rwl 0 0 sg13_lv_nmos w=2.51u l=0.13u",
        "xrwl_wire rwl 0 cparasitic c={22.4e-15/cap_cpara}",
        "xpre_load vvdd pre_n vvdd vdd sg13_lv_pmos w=20.8u l=0.13u",
        "xwr_load 0 wr_en 0 0 sg13_lv_nmos w=38.4u l=0.13u",
        "xsae_load_n 0 sae 0 0 sg13_lv_nmos w=24.0u l=0.13u",
        "xsae_load_p vvdd sae vvdd vdd sg13_lv_pmos w=9.6u l=0.13u",
        "xhold_load_n 0 hold 0 0 sg13_lv_nmos w=2.4u l=0.13u",
        "xhold_load_p vvdd hold vvdd vdd sg13_lv_pmos w=4.8u l=0.13u",
        "xholdn_load_n 0 hold_n 0 0 sg13_lv_nmos w=3.2u l=0.13u",
        "xholdn_load_p vvdd hold_n vvdd vdd sg13_lv_pmos w=2.4u l=0.13u",
        "xsaen_load_n 0 sae_n 0 0 sg13_lv_nmos w=9.6u l=0.13u",
        "xsaen_load_p vvdd sae_n vvdd vdd sg13_lv_pmos w=28.8u l=0.13u",
        "* the drawn column's own wiring on sae and pre_n, nominal as its extraction",
        f"xsae_wire sae 0 cparasitic c={{{wires['sae']:.4g}/cap_cpara}}",
        f"xpre_wire pre_n 0 cparasitic c={{{wires['pre_n']:.4g}/cap_cpara}}",
        "* awake and idle, as in the read bench",
    ]
    lines += ic_lines(SLEEP_AWAKE + [("vvdd", "{vdd}"), ("rbl", "{vdd}"), ("sae_n", "{vdd}")])
    lines += [".option reltol=1e-3 vntol=1e-5 abstol=1e-11 rshunt=1e12"]
    lines += [".control", "set num_threads=1"]
    for supply in supplies(corner_vdd):
        tag = f"{supply:.3f}"
        # The access slows with the cell's drive, so the run is sized by the cell current.
        stop = stretch * 3e-9 * max(1.0, slowness[tag])
        lines += [f"alterparam vdd = {supply}", "reset", f"tran {stop / 400:.4g} {stop:.4g}",
                  f"let half = {supply / 2}",
                  f"let trip = {thresholds[tag]}",
                  "unlet t_cross t_done t_sae",
                  "meas tran t_cross when v(rbl)=$&trip fall=1",
                  "meas tran t_done when v(done)=$&half rise=1",
                  "meas tran t_sae when v(sae)=$&half rise=1"]
        for edge in ("cross", "done", "sae"):
            lines.append(f"echo timing_{tag.replace('.', 'v')}_{edge} = $&t_{edge}")
        for line in ("wl15", "rwl", "sae"):
            for level in EDGE_LEVELS:
                name = f"t_{line}_{round(level * 100)}"
                lines += [f"unlet {name}", f"meas tran {name} when v({line})={level * supply:.5f} rise=1",
                          f"echo timing_{tag.replace('.', 'v')}_{line}_{round(level * 100)} = $&{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def kick_deck(header, netlist, corner_vdd, c_bitline, sae_edges, splits):
    """What the amplifier adds to the split while sae rises: both bitlines as their capacitance,
    bl starting below blb by each given split and left floating, sae driven with its edge from
    the timing deck through the kit's resistor. The tail conducts while the isolation devices
    are still open, so the amplifier pulls the low line down, and the sae edge couples both
    lines up through the isolation gates. One amplifier for each split."""
    lines = [opening("sense amplifier kick on the bitlines during the sae edge", header, netlist)]
    points = " ".join(f"{{ts{index}}} {{{level}*vdd}}" for index, level in enumerate(EDGE_LEVELS))
    lines += ["vsupply vdd 0 {vdd}",
              f"vsae_src sae_src 0 pwl(0 0 {{ts_start}} 0 {points} {{ts_end}} {{vdd}})",
              "xsae_r sae_src sae Rparasitic r=10",
              ".param cbl=20f " + " ".join(f"ts{index}=1n" for index in range(len(EDGE_LEVELS))) + " ts_start=0.5n ts_end=2n"]
    states = []
    for index, split in enumerate(splits):
        lines += [f"xbl_cap{index} bl{index} 0 cparasitic c={{cbl/cap_cpara}}",
                  f"xblb_cap{index} blb{index} 0 cparasitic c={{cbl/cap_cpara}}",
                  f"xsense{index} bl{index} blb{index} sae out{index} outb{index} vdd vdd 0 sense_amp"]
        states += [(f"bl{index}", f"{{vdd*{1 - split:.4f}}}"), (f"blb{index}", "{vdd}")]
    lines += ic_lines(states)
    lines += [".control", "set num_threads=1"]
    for supply in supplies(corner_vdd):
        key = f"{supply:.3f}"
        edge = sae_edges[key]
        # the sae edge starts where its first two levels extend to ground
        start = edge[0] - EDGE_LEVELS[0] * (edge[1] - edge[0]) / (EDGE_LEVELS[1] - EDGE_LEVELS[0])
        shift = 0.02e-9 - start
        lines += [f"alterparam vdd = {supply}", f"alterparam cbl = {c_bitline[key]:.4g}",
                  f"alterparam ts_start = {start + shift:.5g}", f"alterparam ts_end = {edge[-1] + shift + 0.5e-9:.5g}"]
        lines += [f"alterparam ts{index} = {time + shift:.5g}" for index, time in enumerate(edge)]
        half = edge[EDGE_LEVELS.index(0.5)] + shift
        lines += ["reset", f"tran {half / 200:.4g} {half * 1.01:.4g}"]
        for index in range(len(splits)):
            lines += [f"meas tran high{index} find v(blb{index}) at={half:.5g}",
                      f"meas tran low{index} find v(bl{index}) at={half:.5g}",
                      f"let kick{index} = high{index} - low{index}",
                      f"echo kick_{key.replace('.', 'v')}_{index} = $&kick{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def offset_deck(header, netlist, supply, c_bitline, splits):
    """One decision of each sampled sense amplifier, with the split given for each copy: the
    copy's bl at VDD and its blb at VDD minus the split where it is positive, and the other way
    round where it is negative. The bitlines are held by the kit's resistors through the sense
    edge, which reaches every copy from one kit buffer like the control's driver."""
    lines = [opening("sense amplifier decisions, mismatch samples", header, netlist)]
    lines += ["vsupply vdd 0 {vdd}",
              "vsae_src sae_src 0 pwl(0 0 0.5n 0 0.55n {vdd})",
              "xdrv_sae sae sae_src vdd 0 sg13g2_buf_4"]
    for index, split in enumerate(splits):
        bl_level = f"{{vdd + {min(split, 0.0):.6f}}}"
        blb_level = f"{{vdd - {max(split, 0.0):.6f}}}"
        lines += [f"vbl{index} bl_src{index} 0 {bl_level}",
                  f"vblb{index} blb_src{index} 0 {blb_level}",
                  f"xbl_res{index} bl_src{index} bl{index} Rparasitic r=2k",
                  f"xblb_res{index} blb_src{index} blb{index} Rparasitic r=2k",
                  f"xbl_cap{index} bl{index} 0 cparasitic c={{{c_bitline:.4g}/cap_cpara}}",
                  f"xblb_cap{index} blb{index} 0 cparasitic c={{{c_bitline:.4g}/cap_cpara}}",
                  f"xsense{index} bl{index} blb{index} sae out{index} outb{index} vdd vdd 0 sense_amp"]
    lines += [".control", "set num_threads=1", f"alterparam vdd = {supply}", "reset", "tran 10p 2n"]
    for index in range(len(splits)):
        lines += [f"meas tran out{index} find v(out{index}) at=1.9n",
                  f"meas tran outb{index} find v(outb{index}) at=1.9n",
                  f"echo decision_{index} = $&out{index}",
                  f"echo decisionb_{index} = $&outb{index}"]
    lines += [".endc", ".end", ""]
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
              "xsense bl blb sae out outb vdd vdd 0 sense_amp",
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
