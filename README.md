# hoisink

hoisink is a current-sinking linear regulator IP on SKY130. It holds VLO, the floating low rail of four pulse-triggered level shifters, at 3.30 V from a 5 V rail, and absorbs the charge that they dump into VLO on every rising edge. It only sinks. A switched standing source of about 300 uA feeds VLO from VHI, and the loop sinks that current plus the load's through a 1:8 NMOS mirror that fires an array of substrate PNPs. A 300 pF MIM capacitor holds VLO until the loop responds, and a local path through the held gate G2 of M2 fires the mirror within nanoseconds of an edge. EN puts the regulator to sleep, where a passive divider rests VLO near its target.

```
 VHI ──┬──────────────────────────────────┐
       │ standing source (READY)    R3 sleep path
 VLO ──┴──┬──────────┬───────────┬────────┴──────────┬── decap 300 pF ── VSS
          │          │           │                   │
        R1/Cff     M1 diode     R4 ── B ── Q1..Q32   load (testbench fixture)
          │FB        │ G2 ─ M2   │        (pnp_05v5, collector = substrate)
          │          │      └─ DRIVE ── M4 : M5 (x8) ── B
        R2 to VSS   M3 ─ 420 Ohm ─ EN switch ── VSS
          │          │
 VREF ─ hoisink_ota ─ OUT (Rz, Cc, clamps, sleep preset)
          │
 EN ── hoisink_bias (beta multiplier, start-up, EN buffers) ── NBIAS, EN_INT, ENB_INT, READY
```

## Results

All figures are from `signoff run signoff/hoisink.toml` at commit 4785041 on 2026-12-22, simulated on the schematic netlists of cells/ with estimated wire loads at the corners tt, ss_cold and ff_hot. doc/results.md has the full table of that run.

| Row | Limit | Worst over the corners | Status |
|---|---|---|---|
| Static VLO, zero load and 4 mA, 30 mismatch samples | 3.22 to 3.38 V | 3.284 to 3.325 V | met |
| Regulation through a burst (settled error) | 80 mV | 11.3 mV (ff_hot) | met |
| Peak overshoot during a burst | 250 mV | 200 mV (ff_hot) | met |
| Peak undershoot during a burst | 80 mV | 11.8 mV (ff_hot) | met |
| Recovery to within 20 mV after each edge | 100 ns | 84 ns (ss_cold) | met |
| Current pushed out of VLO across the static window | 500 uA | 324 uA (ff_hot) | met |
| Active power at tt, load excluded | 4.5 mW | 1.62 mW | met |
| Wake-up from EN to VLO within 20 mV | 200 ns | 129 ns (tt) | met |
| VLO error after a supply ramp | 80 mV | 2.8 mV (ff_hot) | met |
| Sleep current at tt | 10 uA | 8.74 uA | met |
| Sleep rest of VLO | 3.300 to 3.465 V | 3.277 V (ss_cold), 3.612 V (ff_hot) | missed, pending |
| Phase margin at standing and at 8 mA | 45 degrees | 67.9 and 52.1 degrees (tt) | met |
| Model against transistors on overshoot | 25 mV | model not built | pending |
| Overshoot, stretch | 150 mV | 200 mV (ff_hot) | missed, stretch |
| VLO noise, 10 kHz to 10 MHz, from .noise | none | 275 to 366 uVrms | stretch, printed |

The sleep rest cannot meet its window over the whole VHI range with a passive path, as doc/attempts/sleep_rest_1.md shows. signoff/pending lists every row, layout and planted fault that is not done yet.

![Burst at tt](doc/burst_tt.png)

The plot shows VLO through wake-up from sleep at 100 ns and one 400 ns burst of the four level shifters at 3.0 us, from `make burst` at tt on the schematic.

## Running it

The project needs ngspice 45, the sky130A PDK under $PDK_ROOT, GNU make, Python 3.11 and the `signoff` command. `signoff` is the project's sign-off tool. It judges every row of the specification at every corner, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

On a fresh machine, run the burst at tt and plot its waveform to doc/burst_tt.png:

    python3 -m pip install -r requirements.txt && make burst

Run the tests and `signoff run` on every configuration (this is the command that CI runs):

    python3 -m pip install -r requirements.txt && make check

`make check` first builds the gm/ID and delay tables of `make tables` into build/gmid. The whole of .ci/run took 134 s on 8 cores on 2026-12-22, in a clean clone with an empty HOME.

## Where things are

| Path | Contents |
|---|---|
| cells/ | one block a file, hoisink.spice wires them |
| benches/ | testbenches of the sign-off rows, the load fixture and extra runs |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tools/ | gm/ID tables, load profile, burst figures, plots |
| tests/ | unit tests, their input cases and the planted fault |
| doc/ | datasheet, design review, block notes, failures and attempts |
