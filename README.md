# Tsuru

Tsuru is the active-column readout of one column of a 3.3 V line-scan image
sensor, built from transistors on IHP SG13G2. Each pixel holds only the PMOS
input half of a unity-gain amplifier, with an NMOS reset to VRST and an NMOS
row select. The column foot closes the loop as a two-stage Miller amplifier
whose NMOS source follower drives the 2 pF column line, so the column gain is
set by loop gain rather than by a pixel source follower. A bootstrapped
pseudo-differential sample-and-hold takes the signal and then the reset level
of each row, two unity-gain buffers drive the next stage, and a 1.2 V CDS
sequencer in SystemVerilog orders the phases. The CDS output is OUTR minus
OUTS.

```
             pixel (x16)                       column foot                  sample-and-hold (x2)
 sense --+-- Mrst(n) -- VRST          +------------------------------+
   |     |                ctail  -----| Mfb(p) half, tail current    |    +-----------------------------+
  PD     +-- Min(p) gate              | NMOS mirror (diode on Mfb)   |    | level shifter (1.2 V->AVDD) |
 (bench)     Min source -- ctail      | stage 2: NMOS common source  |    | boot switch -- Cs 1 pF      |--> OUTS
             Min drain -- Msel(n) --  | NMOS source follower --------+-col-| buffer (unity gain)         |--> OUTR
                          cdrain -----| Cc, Rz between cdrain, stage 2|    +-----------------------------+
                                      +------------------------------+
 IBIAS -- bias (cascoded mirror) -- vbp vbpc vbn vbnc vboot vwell
 clk, rst_n -- cds_sequencer (1.2 V) -- row[3:0] sel rst (sensor row drivers), shs shr (level shifters)
```

## Results

The table below lists the figures of the last whole `signoff run
signoff/tsuru.toml` (run `tsuru-ci-1`, schematic netlists, every block as
transistors). The worst corner is given; `doc/datasheet.rst` has each corner.

RESULTS_TABLE

Every open item, with its measured figure and reason, is listed in
`signoff/pending`, which CI prints.

## Setting up and running

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13
(with libvvp), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy
and pytest (`requirements.txt`), and `signoff`, the sign-off command of this
project's machines. Only a run whose last line reads SIGNOFF PASS is signed
off. OPEN means that every failure is on the pending list.

```
python3 -m pip install -r requirements.txt
make column      # the whole column at tt, prints the 16-row frame
make test        # what CI runs: unit tests, signoff run, CPU record, pending list
```

Other targets run one bench at one corner (`make ramp`, `make psrr`, `make
noise`, `make settle`, `make stress`, `make gain`, `make loops`, with
`CORNER=ss_hot` and so on). `make mismatch` runs gain and offset over 300
mismatch samples at every corner and records the result in
`doc/mismatch.log`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, hand-written SPICE subcircuits |
| `rtl/` | the CDS sequencer |
| `benches/` | ngspice decks, the shared column rig and the d_cosim wrapper |
| `tsuru/` | measurements of the benches (Python) |
| `tests/` | unit tests of the measurements, cases in `tests/cases/` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, design review, design failures |
