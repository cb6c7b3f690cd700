# Tsuru

Tsuru is the active-column readout of one column of a 3.3 V line-scan image
sensor, built from transistors on IHP SG13G2. Each pixel holds only the PMOS
input half of a unity-gain amplifier, with an NMOS reset to VRST, a PMOS row
select on the input's source side and a 60 fF sense capacitor. The column foot closes the loop as a two-stage Miller amplifier
whose NMOS source follower drives the 2 pF column line, so the column gain is
set by loop gain rather than by a pixel source follower. A bootstrapped
pseudo-differential sample-and-hold takes the signal and then the reset level
of each row, two unity-gain buffers drive the next stage, and a 1.2 V CDS
sequencer in SystemVerilog orders the phases. The CDS output is OUTR minus
OUTS.

```
             pixel (x16)                       column foot                  sample-and-hold (x2)
 sense --+-- Mrst(n) -- VRST          +------------------------------+
   |     +-- Csense 60 fF   ctail ----| Mfb(p) half, tail current    |    +-----------------------------+
  PD     +-- Min(p) gate      |       | NMOS mirror (diode on Mfb)   |    | level shifter (1.2 V->AVDD) |
 (bench)     Min source -- Msel(p)    | stage 2: NMOS common source  |    | boot switch -- Cs 1 pF      |--> OUTS
             Min drain ---- cdrain ---| NMOS source follower --------+-col-| buffer (unity gain)         |--> OUTR
                                      | Cc, Rz between cdrain, stage 2|    +-----------------------------+
                                      +------------------------------+
 IBIAS -- bias (cascoded mirror) -- vbp vbpc vbn vbnc vboot vwell
 clk, rst_n -- cds_sequencer (1.2 V) -- row[3:0] sel rst (sensor row drivers), shs shr (level shifters)
```

## Results

The table below lists the worst corner of single `signoff sim` runs of every
bench at tt, ss_hot, ss_cold and ff_cold, with the pixel, column foot and
bias simulated as their extracted layouts (capacitance only) and the
sample-and-hold as its schematic. Gain and offset come from 20 mismatch
samples at each corner. The whole `signoff run` of both configurations,
made by `.ci/run` in a clean clone (45 minutes on 8 cores, 349 CPU minutes),
gave the same figures and ended SIGNOFF PASS for the drawn core and SIGNOFF
OPEN for the column, whose only failures are the rows listed as not built.
`doc/datasheet.rst` has each corner.

| Figure (row) | Limit | Result, worst corner | Met |
|---|---|---|---|
| 16-row frame error at tt (frame_typical) | 1.5 % FS | 0.022 % FS | yes |
| 16-row frame error, every corner (frame) | 3.0 % FS | 0.052 % FS at ff_cold | yes |
| Column power at tt (power) | 400 uW | 315 uW (the four corners: 277 to 362 uW) | yes |
| Nonlinearity, 1.25 V ramp (nonlinearity) | 1.0 % FS | 0.0035 % FS at ss_cold | yes |
| Signal sample settling to 0.1 % (settling_signal) | 1.0 us | 0.68 us at ss_hot | yes |
| Reset sample settling to 0.1 % (settling_reset) | 1.0 us | 0.63 us at ss_hot | yes |
| Column gain, mean +/- 3 sigma, 20 samples (gain) | 0.98 to 1.01 | 0.9972 to 1.0023 | yes |
| Residual offset sigma, 20 samples (offset) | 1.5 mV | 0.797 mV at ss_hot | yes |
| Ripple on AVDD and row supply, worst phases (rejection) | 36 dB | 38.6 dB at ff_cold | yes |
| Input-referred noise estimate at 105 C (noise) | 450 uV rms | 401 uV rms at ff_cold | yes |
| Largest device pair voltage held 1 ns (switch_stress) | 3.6 V | 3.5999 V at ff_cold (AVDD itself) | yes |
| Column loop phase and gain margin | 45 deg, 10 dB | 79.0 deg, 14.8 dB | yes |
| Buffer loop phase and gain margin | 45 deg, 10 dB | 56.2 deg, 30.0 dB | yes |
| Drawn core: DRC, LVS, loop margin on the extracted core | clean, matched, 45 deg | clean, matched, 78.7 deg | yes |
| Model agreement, sequencer bench, reset test, flow | see specification | not built yet | no |

Every open item, with its reason, is listed in `signoff/pending`, which CI
prints.

## Setting up and running

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13
(with libvvp), Magic 8.3 with Netgen, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3.11 with numpy, pytest and klayout (`requirements.txt`), and
`signoff`, the sign-off command of this project's machines. Only a run whose last line reads SIGNOFF PASS is signed
off. OPEN means that every failure is on the pending list.

```
python3 -m pip install -r requirements.txt
make column      # the whole column at tt, prints the 16-row frame
make test        # what CI runs: unit tests, signoff run, CPU record, pending list
```

`make layout` draws the core (pixel, column foot and bias) with Magic into
`build/layout`, and every bench then simulates the extracted pixel, foot and
bias. Other targets run one bench at one corner (`make ramp`, `make psrr`,
`make noise`, `make settle`, `make stress`, `make gain`, `make loops`, with
`CORNER=ss_hot` and so on). `make mismatch` runs gain and offset over 300
mismatch samples (`MISMATCH_CORNERS=ss_hot` for one corner) and records the
result in `doc/mismatch.log`. `make crossings` runs each block's shortest
bench at the corner crossings of `benches/crossings.toml` and records the
result in `doc/crossings.log`. Both logs keep their failures.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE subcircuits |
| `layout/` | the Magic script of the drawn core and its helpers |
| `rtl/` | the CDS sequencer |
| `benches/` | ngspice decks, the shared column rig and the d_cosim wrapper |
| `tsuru/` | measurements of the benches (Python) |
| `tests/` | unit tests of the measurements, cases in `tests/cases/` |
| `signoff/` | sign-off configurations (the column, the drawn core), locked limits and the pending list |
| `doc/` | datasheet, design review, design failures |
