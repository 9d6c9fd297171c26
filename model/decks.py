"""Block decks of the hoisink model."""

import math
import pathlib

import blocks

ROOT = pathlib.Path(__file__).resolve().parents[1]

# OTA standing point, M3's current at zero load
M3_STANDING_A = 21e-6

# input swing of the OTA's DC sweep about VREF, with OUT held
OTA_SWEEP_V = 0.2

# VLO held in the core deck, and the raised VLO at which M2 is swept again
CORE_VLO_V = 3.3
RAISED_VLO_V = 3.5

# drive pulse of the sink, of the load's shape: a peak for 2 ns and half its rise for 20 ns
DRIVE_LOW_A = 30e-6
DRIVE_PEAK_A = 240e-6
DRIVE_PLATEAU_A = 135e-6
PULSE_AT_S = 10e-9
PULSE_EDGE_S = 0.5e-9
PEAK_S = 2e-9
PLATEAU_S = 20e-9

# base of the sink forced below VLO, drive off
BASE_SWEEP_V = 1.0
BASE_CAP_STEP_V = 0.02

# drive levels and G2 levels at which the drive node's capacitance is read
DRIVE_CAP_LEVELS_A = (10e-6, 30e-6, 60e-6, 100e-6, 150e-6, 240e-6, 400e-6)
G2_CAP_LEVELS_V = (2.6, 2.4, 2.2, 2.0, 1.8)
CAP_PROBE_HZ = 1e6


def head(title, header, netlist):
    return (f"* {title}\n\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".include {ROOT / 'benches' / 'fixture' / 'hoisink_load.spice'}\n\n"
            "Vdd vdd 0 {vdd}\n"
            "Vhi vhi 0 {vhi}\n"
            "Vref vref 0 1.2\n\n")


def ota_instances(count, bias_block=False):
    """OTA instances, each with its own input servo and M3 load."""
    if bias_block:
        # The bias block's current moves with the corner (about 7 to 15 uA), and the OTA's
        # Gm with it, so the OTAs are biased from the block itself whenever the netlist has it.
        lines = ["* OTA bias from the bias block, EN asserted",
                 "Ven en 0 {vdd}",
                 "Xbias vdd 0 en nbias en_int enb_int ready hoisink_bias"]
    else:
        lines = ["* OTA bias, 10 uA into one W=4 L=1 diode as in the block bench",
                 "Ibias vdd nbias 10u",
                 "XBD nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 "
                 "ps=8.58"]
    lines += ["Vhv hv 0 2.3", "",
             "* OTA driven 150 mV high with OUT held, for its output current limit",
             "Vinl inl 0 1.35",
             "Voutl outl 0 0.75",
             "Xotal vdd 0 inl vref outl nbias 0 vhi hoisink_ota", ""]
    for k in range(1, count + 1):
        lines += [
            f"* OTA {k}, servo to M3's standing current",
            f"Vm3_{k} hv hv{k} 0",
            f"Bservo{k} drive{k} 0 V=1.2-1e5*(i(Vm3_{k})-{M3_STANDING_A:g})",
            f"Rservo{k} drive{k} servo{k} 1G",
            f"Cservo{k} servo{k} 0 1",
            f"Vsig{k} inp{k} servo{k} DC 0 AC 1",
            f"Xota{k} vdd 0 inp{k} vref out{k} nbias 0 vhi hoisink_ota",
            f"XM3_{k} hv{k} out{k} m3s{k} 0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 "
            "ad=5.8 as=8.7 pd=41.16 ps=61.74",
            f"XRS3_{k} m3s{k} 0 0 sky130_fd_pr__res_high_po w=2.85 l=2.9",
            ""]
    return "\n".join(lines) + "\n"


def divider_instances(count):
    """Divider instances with VLO held at 3.300 V and the standing source on."""
    lines = []
    for k in range(1, count + 1):
        lines += [f"* divider {k}",
                  f"Vlod{k} vlod{k} 0 DC 3.3 AC 1",
                  f"Xdiv{k} vhi vlod{k} fbd{k} fbad{k} 0 vdd vdd hoisink_divider", ""]
    return "\n".join(lines) + "\n"


CORE = """\
* stage with G2 held by a source and the sink behind a current probe
Vlos vlos 0 3.3
Vgate gates 0 0
Ven ens 0 {vdd}
Xst vlos gates drives vssst ens 0 g2s hoisink_stage
Vg2s g2s 0 2.4
Vdrv drives driveks 0
Xsk vlos driveks vsssk hoisink_sink
Vssst vssst 0 0
Vsssk vsssk 0 0

* the same with VLO raised, G2 following at the same source-gate voltage
Vlor vlor 0 {raised}
Xstr vlor gates driversr 0 ens 0 g2r hoisink_stage
Eg2r g2follow 0 g2s 0 1
Vg2r g2r g2follow {rise}
Vdrvr driversr driverk 0
Xskr vlor driverk 0 hoisink_sink

* AC probe of the drive node between stage and sink
Iacd 0 driveks DC 0 AC 1

* sink alone, driven by a current from VLO, its own VLO current probed
Vlok vlok 0 3.3
Vlokp vlok vlokp 0
Idrv vlok drivek DC 0 AC 1 {pulse}
Xsk2 vlokp drivek vssk hoisink_sink
Vssk vssk 0 0

* sink with its base forced, drive off
Vlob vlob 0 3.3
Vlobp vlob vlobp 0
Vdrb driveb 0 0
Xsk3 vlobp driveb vssb hoisink_sink
Vssb vssb 0 0
Vbase xsk3.b 0 DC 3.3 AC 1

* divider with the standing source on, VLO swept
Vlosd vlosd 0 3.3
Xdivs vhi vlosd fbs fbas 0 vdd vdd hoisink_divider
"""

# VLO levels at which the load fixture is held, since its current falls as VLO rises
FIXTURE_VLO_V = (3.2, 3.3, 3.5)


def fixture():
    """Load fixtures with VLO held at each level, IN falls at 10 ns and rises at 110.5 ns."""
    lines = ["* load fixtures with VLO held, IN falls at 10 ns and rises at 110.5 ns",
             "Vinf inf_src 0 PULSE({vdd} 0 10n 0.5n 0.5n 100n 400n)"]
    lines += [f"Rinf{k} inf_src inf{k} 100" for k in range(1, 5)]
    for k, level in enumerate(FIXTURE_VLO_V, 1):
        lines += [f"Vlof{k} vlof{k} 0 {level:g}",
                  f"Xload{k} vhi vlof{k} vdd 0 inf1 inf2 inf3 inf4 hoisink_load"]
    return "\n".join(lines) + "\n"


def drive_pulse_points():
    """Corners of the sink's drive pulse, as (time, current)."""
    start = PULSE_AT_S
    return [(0.0, DRIVE_LOW_A), (start, DRIVE_LOW_A),
            (start + PULSE_EDGE_S, DRIVE_PEAK_A),
            (start + PULSE_EDGE_S + PEAK_S, DRIVE_PEAK_A),
            (start + 2 * PULSE_EDGE_S + PEAK_S, DRIVE_PLATEAU_A),
            (start + 2 * PULSE_EDGE_S + PEAK_S + PLATEAU_S, DRIVE_PLATEAU_A),
            (start + 3 * PULSE_EDGE_S + PEAK_S + PLATEAU_S, DRIVE_LOW_A)]


def pulse_end_s():
    return drive_pulse_points()[-1][0]


def drive_pulse():
    """PWL of the sink's drive pulse."""
    return "PWL(" + " ".join(f"{t:g} {i:g}" for t, i in drive_pulse_points()) + ")"


def base_cap_levels():
    """Base voltages below VLO at which the base capacitance is read."""
    count = int(round(BASE_SWEEP_V / BASE_CAP_STEP_V))
    return [k * BASE_CAP_STEP_V for k in range(count + 1)]


def drive_probe(source, levels, node, prefix, omega):
    """Deck lines that read a drive node's voltage and capacitance at each level of one source."""
    lines = []
    for k, level in enumerate(levels, 1):
        lines += [f"alter {source} dc={level:g}",
                  "op",
                  f"let drive_v = v({node})",
                  f'echo "{prefix}_drive_v_{k} = $&drive_v"',
                  f"ac lin 1 {CAP_PROBE_HZ:g} {CAP_PROBE_HZ:g}",
                  f"let drive_cap = imag(1 / v({node})) / {omega:.6g}",
                  f'echo "{prefix}_drive_cap_f_{k} = $&drive_cap"']
    return lines


def ac_probes():
    """AC runs at single points, for the base and drive node capacitances."""
    omega = 2 * math.pi * CAP_PROBE_HZ
    lines = ["* read the base capacitance below VLO, drive off"]
    for k, drop in enumerate(base_cap_levels(), 1):
        lines += [f"alter Vbase dc={CORE_VLO_V - drop:.4f}",
                  f"ac lin 1 {CAP_PROBE_HZ:g} {CAP_PROBE_HZ:g}",
                  f"let base_cap = -imag(i(Vbase)) / {omega:.6g}",
                  f'echo "base_cap_f_{k} = $&base_cap"']
    lines += ["", "* read the drive node of the sink alone at each drive level"]
    lines += drive_probe("Idrv", DRIVE_CAP_LEVELS_A, "drivek", "sink", omega)
    lines += ["", "* read the drive node between stage and sink at each G2 level"]
    lines += drive_probe("Vg2s", G2_CAP_LEVELS_V, "driveks", "core", omega)
    lines.append("alter Vg2s dc=2.4")
    return "\n".join(lines) + "\n"


def capacitor_probes(units):
    """One MIM unit per distinct size, to read its capacitance at the corner."""
    lines = ["* MIM probes"]
    for k, (width, length) in enumerate(units, 1):
        lines.append(f"Xcap{k} capn{k} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}")
        lines.append(f"Vcap{k} capn{k} 0 0")
    return "\n".join(lines) + "\n\n"


CONTROL_HEAD = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def ota_deck(header, netlist, ota_count, divider_count, small_signal=True, bias_block=False):
    """OTA and divider instances, their operating point and, on request, gain and noise."""
    control = CONTROL_HEAD + "\n* read offsets and ratios\nop\n"
    control += 'let limit = i(Voutl)\necho "ota_limit_a = $&limit"\n'
    for k in range(1, ota_count + 1):
        control += f"let offset_{k} = (v(servo{k}) - v(vref)) * 1000\necho \"ota_offset_mv_{k} = $&offset_{k}\"\n"
        control += f"let vout_{k} = v(out{k})\necho \"ota_out_v_{k} = $&vout_{k}\"\n"
    for k in range(1, divider_count + 1):
        control += f"let ratio_{k} = (v(fbd{k}) / v(vlod{k}) - 4 / 11) * 1e6\necho \"divider_ratio_ppm_{k} = $&ratio_{k}\"\n"
    if small_signal:
        outs = " ".join(f"mag(v(out{k}))" for k in range(1, ota_count + 1))
        control += f"""
* sweep the OTA gain
ac dec 10 1 1g
wrdata ota_ac.txt mag(i(Vsig1)) {outs} real(v(out1)) imag(v(out1)) real(v(fbd1)) imag(v(fbd1))

* take the OTA input noise and the divider noise at FB
noise v(out1) vsig1 dec 10 1k 100meg
setplot noise1
wrdata ota_noise.txt inoise_spectrum
noise v(fbd1) vlod1 dec 10 1k 100meg
setplot noise3
wrdata divider_noise.txt onoise_spectrum

* sweep the OTA with Cc removed for its GBW
alter @c.xota1.{blocks.mim_instance(pathlib.Path(netlist).read_text(), "hoisink_ota", "zc", "vss").lower()}.c1[capacitance]=1e-18
ac dec 40 1meg 10g
wrdata ota_gbw.txt mag(v(out1))

* sweep the input of the OTA with OUT held, for its output current
dc Vinl {1.2 - OTA_SWEEP_V:g} {1.2 + OTA_SWEEP_V:g} 2m
wrdata ota_dc.txt i(Voutl)
"""
    control += 'echo "ota deck done"\n.endc\n\n.end\n'
    body = head("hoisink model, OTA and divider instances", header, netlist)
    body += ota_instances(ota_count, bias_block) + divider_instances(divider_count)
    return body + control


def core_deck(header, netlist, units, transient=True):
    """Stage, sink, fixture and capacitor probes."""
    control = CONTROL_HEAD + "\n* read the MIM units\nop\n"
    for k in range(1, len(units) + 1):
        control += f"let cap_{k} = @c.xcap{k}.c1[capacitance]\necho \"mim_f_{k} = $&cap_{k}\"\n"
    control += """
* sweep the local path and M1 against M2's source-gate voltage, G2 held, M3 off
dc Vg2s 2.9 1.6 -5m
wrdata local.txt i(Vdrv) i(Vg2s) i(Vsssk) i(Vdrvr)

* sweep M3 against its gate, G2 held at a standing level
alter Vg2s dc=2.4
dc Vgate 0.3 1.5 5m
wrdata m3.txt i(Vssst)

* sweep the standing current against VLO
dc Vlosd 3.0 3.8 10m
wrdata standing.txt i(Vlosd)

* sweep the sink against its drive
alter Idrv dc=0
dc Idrv 0 3m 10u
wrdata sink.txt i(Vssk) i(Vlokp) v(drivek) v(xsk2.b)

* sweep the base below VLO, drive off
dc Vbase {vlo} {base_low} -5m
wrdata base.txt i(Vlobp) i(Vbase) i(Vssb)

"""
    control = control.replace("{vlo}", f"{CORE_VLO_V:g}").replace(
        "{base_low}", f"{CORE_VLO_V - BASE_SWEEP_V:g}")
    control += ac_probes()
    fixtures = " ".join(f"i(Vlof{k})" for k in range(1, len(FIXTURE_VLO_V) + 1))
    if transient:
        control += """
* pulse the sink drive and run the fixture through one rising edge
alter Idrv dc=0
tran 20p 220n
wrdata transient.txt i(Vlokp) v(inf1) v(drivek) v(xsk2.b) {fixtures}
""".replace("{fixtures}", fixtures)
    control += """echo "core deck done"
.endc

.end
"""
    body = head("hoisink model, stage, sink and load fixture", header, netlist)
    body += CORE.replace("{pulse}", drive_pulse()).replace(
        "{raised}", f"{RAISED_VLO_V:g}").replace("{rise}", f"{RAISED_VLO_V - CORE_VLO_V:g}")
    body += "\n" + fixture() + "\n" + capacitor_probes(units)
    return body + control
