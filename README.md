# Tsuru

Tsuru is the active-column readout of one column of a 3.3 V line-scan image
sensor, built from transistors on IHP SG13G2. Each 10 um pixel holds only its
n+ photodiode, the PMOS input half of a unity-gain amplifier, an NMOS reset
to VRST, a PMOS row select on the input's source side and a 53 fF sense
capacitor, and tiles by abutment (fill factor 28 %). The column foot closes
the loop as a two-stage Miller amplifier whose NMOS source follower drives
the 2 pF column line, so the column gain is set by loop gain rather than by
a pixel source follower. Its feedback half is drawn as a copy of the pixel.
An overexposed pixel is held above forward bias by its own reset device,
whose line rests at the column's vab level (anti-blooming), and a clamp on
the column line keeps its reset sample near VRST, so it reads full scale,
not black (anti-eclipse). Outside the reset phase a second clamp holds the
line at about 22 mV, inside the buffers' range, so the next row's signal
sample is not taken from a buffer recovering from its rail. A bootstrapped
pseudo-differential sample-and-hold takes the signal and then the reset level
of each row, two unity-gain buffers drive the next stage, and a 1.2 V CDS
sequencer in SystemVerilog orders the phases. The CDS output is OUTR minus
OUTS.

```
             pixel (x16, 10 um)                column foot                  sample-and-hold (x2)
 sense --+-- Mrst(n) -- VRST          +------------------------------+
   |     +-- Csense 53 fF   ctail ----| feedback half: a pixel copy, |    +-----------------------------+
  PD     +-- Min(p) gate      |       |   tail current               |    | level shifter (1.2 V->AVDD) |
 (n+)        Min source -- Msel(p)    | NMOS mirror (diode on copy)  |    | boot switch -- Cs 1 pF      |--> OUTS
             Min drain ---- cdrain ---| stage 2, NMOS follower ------+-col-| buffer (unity gain)         |--> OUTR
 rst low = vab (anti-blooming)        | Cc, Rz between cdrain, stage2|  | +-----------------------------+
                                      +------------------------------+  +-- column clamps (eclipse, floor)
 IBIAS -- bias (cascoded mirror) -- vbp vbpc vbn vbnc vboot vab vwell
 clk, rst_n -- cds_sequencer (1.2 V) -- row[3:0] sel rst (sensor row drivers), shs shr (level shifters)
```

## Results

The table below lists the worst corner of the whole `signoff run` of both
configurations that `.ci/run` made in a clean clone of commit 08656b8, with
the drawn core (sixteen pixels between dummies, the feedback copy, column
foot and bias) simulated as one extraction, capacitance only with its
routing, and the sample-and-hold and the column clamps as their schematics,
at tt, ss_hot, ss_cold and ff_cold. Gain and offset come from 20 mismatch
samples at each corner, and the model row from the real-number model
against the same transistor run. Both configurations ended SIGNOFF PASS,
with all four planted faults caught. That run took 34 minutes on 8 cores
(2,035 s). A second one on commit 8539877, which changed only documents,
gave the same figures in 30 minutes, with 12,211 s of bench CPU against
the plan's 12,000 s (datasheet section 6).
`doc/datasheet.rst` has each corner, the CPU time of each bench against its
budget, the layout and the model.

| Figure (row) | Limit | Result, worst corner | Netlist | Met |
|---|---|---|---|---|
| 16-row frame error at tt (frame_typical) | 1.5 % FS | 0.33 % FS | extracted core, schematic S/H | yes |
| 16-row frame error, every corner (frame) | 3.0 % FS | 0.43 % FS at ss_hot | extracted core, schematic S/H | yes |
| Column power at tt (power) | 400 uW | 321 uW (the four corners: 281 to 370 uW) | extracted core, schematic S/H | yes |
| Nonlinearity, 1.25 V ramp (nonlinearity) | 1.0 % FS | 0.0051 % FS at ss_cold | extracted core, schematic S/H | yes |
| Signal sample settling to 0.1 %, column falling full scale (settling_signal) | 1.0 us | 0.67 us at ss_hot | extracted core, schematic S/H | yes |
| Reset sample settling to 0.1 % (settling_reset) | 1.0 us | 0.66 us at tt | extracted core, schematic S/H | yes |
| Column gain, mean +/- 3 sigma, 20 samples (gain) | 0.98 to 1.01 | 0.9971 to 1.0029 | extracted core, schematic S/H | yes |
| Residual offset sigma, 20 samples (offset) | 1.5 mV | 0.98 mV at ss_hot | extracted core, schematic S/H | yes |
| Ripple on AVDD and row supply, worst level and phases (rejection) | 36 dB | 38.63 dB at ff_cold, mid-scale rows | extracted core, schematic S/H | yes |
| Input-referred noise estimate at 105 C (noise) | 450 uV rms | 385 uV rms at ff_cold | extracted core, schematic S/H | yes |
| Largest device pair voltage held 1 ns (switch_stress) | 3.6 V | 3.5999 V at ff_cold (AVDD itself) | schematic S/H on the extracted core | yes |
| Column loop phase and gain margin | 45 deg, 10 dB | 79.2 deg, 15.5 dB | extracted core, loop bench | yes |
| Buffer loop phase and gain margin | 45 deg, 10 dB | 56.2 deg, 30.0 dB | schematic buffer | yes |
| Model against transistors on column gain (model_gain) | 0.2 % | 0.0030 % at ss_hot | model, extracted core, schematic S/H | yes |
| Overexposed rows at 5 and 20 x full scale read at least full scale | 1200 mV | 1233 mV at ss_hot | extracted core, schematic S/H | yes |
| Lowest sense node with 20 x full scale (anti-blooming) | -200 mV | -80 mV at ss_hot | extracted core | yes |
| Dark row right after an overexposed one, against a dark row after full scale (overexposed_dark_settling) | 0.1 % FS | 0.066 % FS at ss_hot | extracted core, schematic S/H | yes |
| Rows next to the overexposed ones, and the same pixels in the next frame | 1.5 % FS | 0.43 % FS, 0.008 % FS at ss_hot | extracted core, schematic S/H | yes |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | RTL | yes |
| Sequencer setup and hold slack, both corners, 20 MHz, 5 % derate | 0 ns | 39.12 ns, 0.178 ns | routed sequencer | yes |
| Sequencer routing violations | 0 | 0 | routed sequencer | yes |
| Drawn cells: pixel, 16 by 3 pixel array, foot, bias, core | DRC clean, LVS matched | clean, matched | drawn layout | yes |

The pixel is 10 by 10 um with a 28.4 um2 photodiode, a fill factor of
28.4 % against the 30 % of the 0.35 um original's 7 um pixel. The stretch
rows are missed for signal settling, where a dark row after a bright one
settles later than the falling step in the table, for reset settling
(0.66 us) and for rejection (38.6 dB against 46 dB). The reset lines must fall in
60 to 70 ns and rest at the column's vab output, and the next stage's load
is given in datasheet section 2. The signoff/pending list holds one item,
the plan's CPU ceiling, missed by the benches as a whole. CI's CPU per
bench and the comparisons behind the benches' solver, starts and step
ceilings are in section 6 of the datasheet.

An open item, with its reason, goes into `signoff/pending`, which CI
prints.

## Setting up and running

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13
(with libvvp), Magic 8.3, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and
`signoff`, the sign-off command of this project's machines. Only a run
whose last line reads SIGNOFF PASS is signed off. OPEN means that every
failure is on the pending list. The two commands below are all the set-up.
Each installs the Python packages of `requirements.txt` (numpy, pytest,
klayout, matplotlib) first and draws the core if it is not drawn yet.

```
make column      # the whole column at tt, prints the 16-row frame
make test        # what CI runs: unit tests, signoff run, CPU record, pending list
```

`make layout` draws the pixel, a 16 by 3 pixel array, the column foot, the
bias and the core (sixteen pixels between dummies, the feedback copy, foot
and bias) with Magic into `build/layout`, and every bench then simulates the
core's extraction, its routing included. `make png` draws their pictures
into `doc/`, and `make halves` lists the extracted capacitances of the
pixel inputs and the feedback copy. Other targets run one bench at one corner
(`make ramp`, `make psrr`, `make noise`, `make settle`, `make stress`,
`make gain`, `make loops`, `make model`, `make sequencer`, with
`CORNER=ss_hot` and so on), and `make flow` takes the sequencer through the
OpenROAD flow. Records too long for CI are made by their own targets and
committed with their failures: `make mismatch` runs gain and offset over 300
mismatch samples (`MISMATCH_CORNERS=ss_hot` for one corner) into
`doc/mismatch.log`, `make crossings` runs each block's shortest bench at the
corner crossings of `benches/crossings.toml` into `doc/crossings.log`,
`make psrr-diagnostics` runs the rejection bench with ripple on AVDD alone
and on the row supply alone, and `make model-ramp` runs the model from dark
to twenty full scales into `doc/model_ramp.log`.
`make plots` draws the datasheet's plots into `doc/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE subcircuits |
| `layout/` | the Magic scripts of the pixel, the foot, the bias, the pixel array and the core, their shared primitives and the plot script |
| `rtl/` | the CDS sequencer |
| `flow/` | the OpenROAD flow settings and constraints of the sequencer |
| `model/` | the real-number SystemVerilog model of the column |
| `benches/` | ngspice decks, the shared column rig, the d_cosim wrapper, the sequencer's testbenches, and the model's block run and testbench |
| `tsuru/` | measurements of the benches (Python) |
| `tests/` | unit tests of the measurements, cases in `tests/cases/` |
| `signoff/` | sign-off configurations (the column, the drawn core), locked limits and the pending list |
| `doc/` | datasheet and its plots, design review, design failures, the mismatch, crossings and model-ramp records |
