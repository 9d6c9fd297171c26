# hoisink

hoisink is a current-sinking linear regulator IP on SKY130. It holds VLO, the floating low rail of four pulse-triggered level shifters, at 3.30 V from a 5 V rail, and absorbs the charge that they dump into VLO on every rising edge. It only sinks. A switched standing source of about 300 uA feeds VLO from VHI, and the loop sinks that current plus the load's through a 1:8 NMOS mirror that fires an array of substrate PNPs. A 300 pF MIM capacitor holds VLO until the loop responds, and a local path through the held gate G2 of M2 fires the mirror within nanoseconds of an edge. EN puts the regulator to sleep, where a passive divider rests VLO near its target and a weak pMOS holds G2 at VLO. After EN a wake-up assist pulls G2 down until a replica of M2 reports a third of its standing current, and further while VLO still stands well above its target.

```
 VHI ──┬──────────────────────────────────┐
       │ standing source (READY)    R3 sleep path
 VLO ──┴──┬──────────┬───────────┬────────┴──────────┬── decap 300 pF ── VSS
          │          │           │                   │
        R1/Cff     M1 diode     R4 ── B ── Q1..Q16   load (testbench fixture)
          │FB        │ G2 ─ M2   │        (pnp_05v5, collector = substrate)
          │          │      └─ DRIVE ── M4 : M5 (x8) ── B
        R2 to VSS   M3 ─ 420 Ohm ─ EN switch ── VSS
          │          └─ G2 ── hoisink_assist (sleep hold at VLO, M2 floor from EN, comparator on its own VLO string)
          │          │
 VREF ─ hoisink_ota ─ OUT (Rz, Cc, clamps, sleep preset)
          │
 EN ── hoisink_bias (beta multiplier, start-up, EN buffers) ── NBIAS, EN_INT, ENB_INT, READY
```

## Results

The table below is from `signoff run --release signoff/hoisink.toml` on 2026-12-24 with the circuit of commit 6ebc40f, and from `signoff run signoff/hoisink_core.toml` on 2026-12-23 at commit f574eb3, whose cells are unchanged since, at the corners tt, ss_cold and ff_hot. Every block of the regulator (stage, sink, decap, divider, OTA, bias block and wake-up assist) is drawn and simulated from its C-only extraction, with estimated wire loads between the blocks at the top level, which is not drawn yet. doc/results.md has the tables of the latest runs of every configuration, and doc/layout.md what each extraction changes.

| Row | Limit | Worst over the corners | Netlist | Status |
|---|---|---|---|---|
| Static VLO, zero load and 4 mA | 3.22 to 3.38 V | 3.297 to 3.306 V | extracted | met |
| Static VLO, 30 mismatch samples at tt | 3.22 to 3.38 V | 3.276 to 3.319 V | extracted | met |
| Regulation through a burst (settled error) | 80 mV | 7.7 mV (ff_hot) | extracted | met |
| Peak overshoot during a burst | 250 mV | 149.7 mV (ff_hot) | extracted | met |
| Peak undershoot during a burst | 80 mV | 8.1 mV (tt) | extracted | met |
| Recovery to within 20 mV after each edge | 100 ns | 87.4 ns (ss_cold) | extracted | met |
| Current pushed out of VLO across the static window | 500 uA | 317 uA (ff_hot) | extracted | met |
| Active power at tt, load excluded | 4.5 mW | 2.01 mW | extracted | met |
| Wake-up from EN after a long sleep, to VLO within 20 mV of its settled level | 200 ns | 73.8 ns (tt) | extracted | met |
| Wake-up after a long sleep: gmin 1e-14 S at ss_cold, gmin 1e-15 S at tt with both supplies low, and G2 started at VLO | 200 ns | 0 ns | extracted, EN through two kit inverters | met |
| Wake-up after EN low for 0.5 to 3 us | 200 ns | 209.3 ns (ss_cold, 0.5 us), 235.3 ns (ss, 125 C, VDD 1.71 V, VHI 5.25 V, 3 us) | extracted, EN through two kit inverters | missed |
| VLO error after a supply ramp | 80 mV | 2.6 mV (ff_hot) | extracted | met |
| Sleep current at tt | 10 uA | 9.32 uA | extracted | met |
| Sleep rest of VLO | 3.300 to 3.465 V | 3.291 V (ss_cold), 3.636 V (ff_hot) | extracted | missed, out of reach |
| Phase margin at standing and at 8 mA | 45 degrees | 66.3 degrees (tt) and 57.1 degrees (tt) | extracted | met |
| Rise of VLO on one edge, core alone with GATE held | 250 mV | 146 mV (ss_cold) | extracted stage, sink and decap | met |
| DRC (Magic and KLayout) and LVS of every block | clean | no violation, every cell matches | drawn layout | met |
| Model against transistors on overshoot | 25 mV | 1.9 mV (tt) | model against extraction | met |
| Overshoot, stretch | 150 mV | 149.7 mV (ff_hot) | extracted | met, stretch |
| VLO noise, 10 kHz to 10 MHz, from .noise | none | 262 to 351 uVrms | extracted | stretch, printed |
| Least rejection of VHI and VDD, 10 kHz to 10 MHz | none | 28.2 dB (VHI, ff_hot), 29.4 dB (VDD, ss_cold) | extracted | stretch, printed |
| Static yield from the model, 3 mismatch samples | none | 100 % | model from extraction | stretch, printed |

The sleep rest cannot meet its window over the whole VHI range with a passive path, as doc/attempts/sleep_rest_1.md shows, and the row is recorded as out of reach; the wake-up after EN low for 0.5 to 3 us misses 200 ns at ss_cold and at ss, 125 C, VHI 5.25 V (rows wakeup_short_cold and wakeup_short_hot_high of the clean-clone CI run of commit 8e96ed0, same circuit). At the seven corner crossings outside the locked corners (doc/crossings.md), with every block extracted, the recovery after an edge at ss_hot (118.2 ns against 100 ns) and the OTA's 60 MHz bandwidth budget are missed, both because the drawn OTA carries more capacitance on its output than its schematic, and the wake-up takes at most 161.1 ns. With ten mismatch samples at each of five corners, two samples at ff_hot (205.6 and 289.3 ns) and one at ff_rc_high (675.5 ns) miss the 200 ns wake-up, where VLO lands up to 21 mV below its settled level after the pull-down and creeps back on Cc's slow tail. The project's own rows of the wake-up assist (doc/assist.md) are met at every corner and crossing. signoff/pending lists every row and planted fault that is not met or not built yet.

doc/datasheet.md is the user guide: pins, operation, sleep and wake-up, the results at every corner with their plots, the crossings, mismatch, noise, layout and the design choices.

![Burst at tt](doc/burst_tt.png)

The plot shows VLO through wake-up from sleep at 100 ns and one 400 ns burst of the four level shifters at 3.0 us, from `make burst` at tt, with the extracted stage and sink and the schematic of the other blocks.

## Running it

The project needs ngspice 45, Magic, netgen and KLayout, the sky130A PDK under $PDK_ROOT, GNU make, Python 3.11 with the packages of requirements.txt (gdstk draws the layout), and the `signoff` command. `signoff` is the project's sign-off tool. It judges every row of the specification at every corner, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

On a fresh machine, run the burst at tt and plot its waveform to doc/burst_tt.png:

    python3 -m pip install -r requirements.txt && make burst

Run the tests and `signoff run` on every configuration (this is the command that CI runs):

    python3 -m pip install -r requirements.txt && make check

`make check` first builds the gm/ID and delay tables of `make tables` into build/gmid and draws every block into build/gds (`make layout`), which the sign-off of every configuration needs. The whole of .ci/run took 847 s on 8 cores on 2026-12-24, in a clean clone of commit 92d62ac with an empty HOME, with every block of signoff/hoisink.toml extracted.

Longer runs stay outside CI, and their results are recorded: `make crossings` runs the block benches, the core, static, loop, wake-up, sink-only, EN-chatter and model benches and the burst at seven corner crossings (doc/crossings.md, about 25 minutes on four cores), `make wakeup-mismatch` runs the wake-up with ten mismatch samples at ss_cold, ff_hot and the three slowest crossings, `make plot-psrr`, `make long-burst` and `make vhi-late` give the supply rejection, bursts of up to 2 us and VHI rising after EN at the three corners, `make en-midburst` runs a burst with EN falling in its middle, `make load-char` characterises the load fixture, and `make layout-png` draws the layout pictures of doc/.

## Where things are

| Path | Contents |
|---|---|
| cells/ | one block a file, hoisink.spice wires them |
| layout/ | one gdstk script a block and the primitives that they share |
| benches/ | testbenches of the sign-off rows, the load fixture and extra runs |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| sweeps/ | configurations of the runs outside CI, the corner crossings and extra runs |
| tools/ | gm/ID tables, wrdata reader, load profile, burst figures, results page, plots |
| tests/ | unit tests, their input cases and the planted faults |
| doc/ | datasheet, design review, block notes, failures and attempts |
