"""Block decks of the hoisink model."""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]

# OTA standing point, M3's current at zero load
M3_STANDING_A = 21e-6

# VLO held in the core deck
CORE_VLO_V = 3.3

# drive step of the sink, from about its standing level to a burst level
DRIVE_LOW_A = 30e-6
DRIVE_HIGH_A = 600e-6
STEP_AT_S = 5.1e-9
STEP_END_S = 40e-9


def head(title, header, netlist):
    return (f"* {title}\n\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".include {ROOT / 'benches' / 'fixture' / 'hoisink_load.spice'}\n\n"
            "Vdd vdd 0 {vdd}\n"
            "Vhi vhi 0 {vhi}\n"
            "Vref vref 0 1.2\n\n")


def ota_instances(count):
    """OTA instances, each with its own input servo and M3 load."""
    lines = ["* OTA bias, 10 uA into one W=4 L=1 diode as in the block bench",
             "Ibias vdd nbias 10u",
             "XBD nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
             "Vhv hv 0 2.3", "",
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
                  f"Xdiv{k} vhi vlod{k} fbd{k} 0 vdd hoisink_divider", ""]
    return "\n".join(lines) + "\n"


CORE = """\
* stage with G2 held by a source and the sink behind a current probe
Vlos vlos 0 3.3
Vgate gates 0 0
Ven ens 0 {vdd}
Xst vlos gates drives vssst ens 0 hoisink_stage
Vg2s xst.g2 0 2.4
Vdrv drives driveks 0
Xsk vlos driveks vsssk hoisink_sink
Vssst vssst 0 0
Vsssk vsssk 0 0

* sink alone, driven by a current from VLO
Vlok vlok 0 3.3
Idrv vlok drivek PWL(0 {low} 5n {low} 5.2n {high} 40n {high} 40.2n {low})
Xsk2 vlok drivek vssk hoisink_sink
Vssk vssk 0 0

* divider with the standing source on, VLO swept
Vlosd vlosd 0 3.3
Xdivs vhi vlosd fbs 0 vdd hoisink_divider
"""

FIXTURE = """\
* load fixture with VLO held, IN falls at 10 ns and rises at 110.5 ns
Vlof vlof 0 3.3
Vinf inf_src 0 PULSE({vdd} 0 10n 0.5n 0.5n 100n 400n)
Rinf1 inf_src inf1 100
Rinf2 inf_src inf2 100
Rinf3 inf_src inf3 100
Rinf4 inf_src inf4 100
Xload vhi vlof vdd 0 inf1 inf2 inf3 inf4 hoisink_load
"""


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


def ota_deck(header, netlist, ota_count, divider_count, small_signal=True):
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
wrdata ota_ac.txt mag(i(Vsig1)) {outs}

* take the OTA input noise and the divider noise at FB
noise v(out1) vsig1 dec 10 1k 100meg
setplot noise1
wrdata ota_noise.txt inoise_spectrum
noise v(fbd1) vlod1 dec 10 1k 100meg
setplot noise3
wrdata divider_noise.txt onoise_spectrum

* sweep the OTA with Cc removed for its GBW
alter @c.xota1.xcc.c1[capacitance]=1e-18
ac dec 40 1meg 10g
wrdata ota_gbw.txt mag(v(out1))
"""
    control += 'echo "ota deck done"\n.endc\n\n.end\n'
    body = head("hoisink model, OTA and divider instances", header, netlist)
    body += ota_instances(ota_count) + divider_instances(divider_count)
    return body + control


def core_deck(header, netlist, units, transient=True):
    """Stage, sink, fixture and capacitor probes."""
    control = CONTROL_HEAD + "\n* read the MIM units\nop\n"
    for k in range(1, len(units) + 1):
        control += f"let cap_{k} = @c.xcap{k}.c1[capacitance]\necho \"mim_f_{k} = $&cap_{k}\"\n"
    control += """
* sweep the local path and M1 against M2's source-gate voltage, G2 held, M3 off
dc Vg2s 2.9 1.6 -5m
wrdata local.txt i(Vdrv) i(Vg2s) i(Vsssk)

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
wrdata sink.txt i(Vssk)
"""
    if transient:
        control += """
* step the sink drive and run the fixture through one rising edge
tran 50p 220n
wrdata transient.txt i(Vssk) i(Vlof) v(inf1)
"""
    control += """echo "core deck done"
.endc

.end
"""
    body = head("hoisink model, stage, sink and load fixture", header, netlist)
    body += CORE.replace("{low}", f"{DRIVE_LOW_A:g}").replace("{high}", f"{DRIVE_HIGH_A:g}")
    body += "\n" + FIXTURE + "\n" + capacitor_probes(units)
    return body + control
