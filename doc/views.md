# Views of ring3

ring3 is handed over with four views besides its netlist and layout: an xschem symbol with a testbench, a LEF abstract, a Verilog-A model and a datasheet. Each is written by a generator from committed files, and the committed copy is held to a fresh build by the rebuilt check of the sign-off.

| view | committed file | generator | built by | compared with |
|---|---|---|---|---|
| xschem symbol and testbench | xschem/ring3.sym, xschem/tb_ring3.sch | `python -m sesringsizer xschem` | `make xschem-views` | build/views/xschem/ |
| LEF abstract | lef/ring3.lef | layout/lef.py | `make lef` | build/lef/ring3.lef |
| Verilog-A model | veriloga/ring3.va | `python -m sesringsizer veriloga` | `make veriloga` | build/views/veriloga/ring3.va |
| datasheet and tuning plot | doc/datasheet/ring3.md, doc/datasheet/ring3_tuning.png | `python -m sesringsizer datasheet` | `make datasheet` | build/views/datasheet/ |

`make views` builds all four, and `make signoff` builds them before it runs signoff, so that the rebuilt check finds the built files. After the sign-off, `make test` runs `make xschem-check`, `make model-check` and `make record-check`.

## Recorded figures

The Verilog-A model and the datasheet are made from figures of the extracted ring, which only a whole sign-off run produces. `make record` copies them from build/signoff/ring3 into committed files, each of which names the run in its second line (date, commit and verdict).

| file | contents |
|---|---|
| runs/signoff_ring3.csv | signoff's spec/values.csv and the extracted wiring capacitance of the report |
| runs/tuning_ring3.csv | frequency, swing (least phase), current and the high and low level of PH0 at each input of the tune bench, at tt, ss and ff |
| runs/push_ring3.csv | df/dVDD and its ratio to KVCO of the push bench at vin_lo, mid input and vin_hi, at tt, ss and ff |
| runs/model_ring3.csv | the model check of the same run |
| runs/crossings_ring3.csv | spec/values.csv of the crossed-corner run (`make crossings`) |

The record is refused when the run did not end SIGNOFF PASS or OPEN, when checks were left out (except for the crossed-corner run, which runs the spec group alone), or when a committed input of the run (netlist, benches, span, fault patches) has changed since. The commit named is the one that `make signoff` and `make crossings` write beside the run folder (build/signoff/ring3.commit) just before the run, with a note when the tree held uncommitted changes, and a run without that file is not recorded. The built GDS is left out of the comparison of inputs because it holds the time at which it was written.

Because the views are built from the record and not from the run in progress, the rebuilt check compares files that do not move from run to run. The period jitter is the one figure that moves (trnoise does not repeat in ngspice 45, see plan:bench:jitter-seed in signoff/pending). The five whole sign-off runs of 2026-12-24 on the present sizing gave 3.648, 2.940, 3.093, 3.172 and 3.205 ps rms at tt, and the datasheet prints the recorded one. `make record-check` holds every other figure of a specification row of a fresh sign-off run (signoff's spec/values.csv), and the wiring capacitance, within 1 % of runs/signoff_ring3.csv and leaves the jitter out. Figures that a bench only prints, such as the KVCO at ss and ff or the tune bench's period_swing_frac, are not held. A change of the design that moves a held figure fails until the record and the views are made again:

    make signoff model-check crossings
    make record
    make update-views

The current-starved rival csring3 is recorded in the same way by `python -m sesringsizer record --block csring3`, which reads its whole sign-off run in build/signoff/csring3 and writes runs/signoff_csring3.csv, tuning_csring3.csv and push_csring3.csv in the formats above, with the wiring capacitance of the report's csring3.wiring_fF. A crossed-corner run of csring3 in build/signoff/csring3_crossings is recorded in runs/crossings_csring3.csv when the folder exists. csring3 has no crossed-corner configuration yet, so a missing folder is reported in a note and left out, which is allowed for csring3 alone. csring3 has no Verilog-A model, and a model check given with csring3 is refused. `python -m sesringsizer record-check --block csring3` holds a fresh csring3 run to its record as record-check does for ring3.

## xschem symbol and testbench

The symbol's pins follow the subcircuit ring3 of cells/ring3.spice.

| pin | direction | side |
|---|---|---|
| VIN | in | left |
| PH0, PH1, PH2 | out | right |
| VDDR | inout | top |
| VSS | inout | bottom |

The symbol is of type primitive with the format "@name @pinlist @symname", so an instance netlists as a call of ring3 from cells/ring3.spice. As a subcircuit symbol it would make xschem look for a ring3.sch and write an empty .subckt ring3 into the netlist.

The testbench tb_ring3.sch places the symbol as xdut and loads every phase with one sky130_fd_sc_hd__dfxtp_1 from the kit's xschem library on its D pin. CLK, VGND and VNB of the flip-flops are on ground, and VPB and VPWR are on their own 1.2 V supply (vdig). VDDR is fed from vring at 1.2 V and VIN from vctl at mid input (0.845 V). PH0 receives the tune bench's kick of 200 uA for 20 ps. The code block loads the kit's models at tt, the kit's sky130_fd_sc_hd SPICE and cells/ring3.spice, sets .temp 27, runs tran 2p 40n and writes v(vin), v(ph0) and i(vring). The tune bench runs the same 40 ns at a 3 ps step, which moved ring3's extracted f0 by 0.035 % against 2 ps (doc/benches.md), well inside the xschem check's 1 %. The kit's paths are taken from PDK_ROOT when the netlist is written. The project's xschemrc puts xschem's devices, the kit's xschem library and the project's xschem folder on the symbol path, and it stops xschem when PDK_ROOT is not set.

`make xschem-check` fails first when the committed views differ from what the generator writes. It then netlists tb_ring3.sch with xschem in batch mode into build/xschem. The netlist must hold the ring3 instance on vin, ph0, ph1, ph2, vddr and 0 in port order and the three flip-flops. The netlist is run with ngspice, and the frequency of v(ph0) is measured with the functions of the tune bench. The reference is f0_mhz of `signoff sim signoff/ring3.toml tune --schematic --corner tt`, and the two must agree within 1 %.

## LEF abstract

layout/lef.py writes the abstract from build/gds/ring3.gds with klayout.db. Magic's `lef write` was tried first and is not used, because none of its modes makes a pin of the labelled metal alone. By default it makes every shape of the port's net a pin, on li1, met1, met2 and the wells, and leaves nothing for OBS. With -toplayer the pins of PH0, PH1 and PH2 move to their met2 rows, and with -pinonly each pin shrinks to a 10 nm square at its label.

The macro is CLASS BLOCK with SIZE 11.86 BY 7.39 um, the bounding box of the GDS with its implants, and ORIGIN 1.1 0.295 places the lower left corner of that box at the origin. Each pin is the merged shape under the port's label, on the label's metal.

| pin | direction | use | layer | shape |
|---|---|---|---|---|
| VIN | INPUT | SIGNAL | met1 | VIN line with the NMOS gate pads |
| PH0, PH1, PH2 | OUTPUT | SIGNAL | met1 | drain strap of cell 0, 1 and 2 |
| VDDR | INOUT | POWER | met2 | VDDR strap |
| VSS | INOUT | GROUND | met1 | guard ring |

Every other shape on li1, met1 and met2 is OBS. This includes the parts of the port nets away from the labelled shape, such as the met2 phase rows, the met1 gate climbs, the met1 on the PMOS sources and on the n-tap row, and the NMOS source met1, which reaches VSS only through li1. A router therefore connects VSS at the guard ring and VDDR at its strap. No well, poly or diffusion is written, and the pins carry no antenna areas. The file holds no date or path.

The lef check of signoff failed on copies of the abstract with the PH0 pin moved to met2, with the li1 obstructions removed, with the PH1 met2 row removed from OBS and with the OBS section removed (runs of 2026-12-22 on copies outside the project, not kept as faults).

## Verilog-A model

veriloga/ring3.va is the module ring3 with the ports of the symbol. Its parameter corner selects the curves of tt (0), ss (1) or ff (2).

| parameter | default | meaning |
|---|---|---|
| corner | 0 | 0 tt, 1 ss, 2 ff |
| rout | 100 ohm | output resistance of each phase |
| sharpness | 4 | steepness of the phase waveform |
| fmin | 1 MHz | least frequency |

The frequency at VDDR = 1.2 V is a not-a-knot cubic spline in VIN through the frequencies of the tune bench's seven inputs, and a straight line on the end slope outside the span. The supply moves it by df/dVDD, a quadratic in VIN through the push bench's slopes at vin_lo, mid input and vin_hi, held at the span ends outside it. One phase is integrated with idt, and the three outputs are driven through rout towards

    low + (high - low) (0.5 + 0.5 tanh(sharpness sin(2 pi (phase - 2n/3))) / tanh(sharpness))

for PHn, so PH1 rises two thirds and PH2 one third of a period after PH0, as in the extracted ring (each stage inverts and adds a sixth of a period). The high level follows VDDR and the low level is held, both taken between the recorded levels of PH0. The supply current from VDDR to VSS is the recorded current at that input, scaled with the frequency. VIN draws no current and has no capacitance in the model. The model is a tuning-curve model: it holds no start-up, no noise and no mismatch, and its waveform shape is not the ring's.

The model is compiled by OpenVAF into build/views/ring3.osdi (never committed) and loaded in ngspice 45 with pre_osdi:

    .control
    pre_osdi build/views/ring3.osdi
    .endc
    n1 vin ph0 ph1 ph2 vddr 0 ring3_model
    .model ring3_model ring3 corner=1

tests/test_veriloga.py runs the model on a straight tuning line of test figures: at the knot 0.8 V and VDDR = 1.26 V the period of PH0 is that of 500 MHz less 60 mV times 100 MHz/V (494 MHz) within 0.1 %, the supply current is 0.02 mA scaled by 494/500, PH1 and PH2 lag PH0 by two thirds and one third of a period, and the levels are those of the record.

## Model check

`make model-check` runs, at tt, ss and ff, the tune and push decks of the whole sign-off run (build/signoff/ring3/spec) with the compiled model in place of the extracted cell, the flip-flop loads kept. The tune deck runs at 13 inputs, the bench's seven and the six midpoints between them. The transistor figures at the bench's inputs are measured again from the sign-off run's extracted tune waveforms, and those at the midpoints come from a run of the same extracted deck at the midpoints. The check fails when a frequency of the model differs from the extracted one by more than 2 % of the extracted one, or when the model's df/dVDD at mid input (the input of the pushing row) differs from the push bench's by more than 10 %. The model's df/dVDD at the span ends is printed, not judged. The nine simulations run in parallel, and the check takes about 3 minutes on 8 cores.

## Datasheet

`python -m sesringsizer datasheet` renders templates/datasheet.md.j2 with jinja2 and draws the tuning plot with matplotlib. It reads the design file, the limits file and the crossed-corner configuration with tomllib, and the run files with pandas: runs/signoff_ring3.csv, tuning_ring3.csv, push_ring3.csv, model_ring3.csv and crossings_ring3.csv, runs/startup.csv, tests/cases/startup_boundary.csv and runs/sizing.csv. It stops when the record files name different runs, or when the W/L ratio of runs/sizing.csv differs from the design file's by more than 0.1 %.

The datasheet holds the ports, the sizing, the corners, one table of every row of the specification with its limit, the figures at tt, ss and ff and the margin of the worst gated figure, the stretch rows, the crossed corners, the start-up ratio against its boundary, N and the resolution, the wiring, the tuning plot and the model's greatest error at each corner. Where the specification sets a row at tt only, the ss and ff figures are taken from the tuning record and printed in parentheses as not gated. Figures are rounded to four significant digits, except the jitter, which is printed as recorded. The PNG is written with fixed size, resolution and metadata, and two runs give the same bytes, so both files are in the rebuilt check.

## Comparison with csring3

`python -m sesringsizer rival` writes doc/rival.md, which sets ring3 and csring3 side by side after extraction, from the records of both rings in runs/, the supply study in runs/supply_rival.csv and the verdict in doc/rival_notes.md. The verdict is committed text, copied in unchanged without the comment that opens the file. The template is templates/rival.md.j2. The report names the run of each ring's record (date, commit and verdict) and the generator line and the run (date and commit) of the supply study.

| figure | tt | ss and ff |
|---|---|---|
| f0, KVCO, deviation, current | the record's specification rows | the tune bench's fit (measure.best_fit) of the recorded tuning points, f0 and current at the middle point |
| least swing | the least tuning point of the corner | the least tuning point of the corner |
| f0 per current | f0 over the current at mid input | f0 over the current at mid input |
| pushing ratio at vin_lo, mid input and vin_hi | the push record | the push record |
| aggressor error | the record's row | the record's row |
| f0 spread, period jitter | the record's rows | not measured |
| area, wiring | the record's rows | the record's rows |

A figure that the record holds twice must agree in both places within the record's drift tolerance of 1 %: f0, KVCO, deviation and current at tt, the least swing and the pushing ratio at mid input at every corner. The report is not written when a record file is missing, names another run than the other two, lacks a row, a corner or a tuning point, holds a row twice, in another unit or measured on another netlist than the extracted one, or when the two rings' f0 spreads are over different numbers of samples. The supply study must hold every ring at vin_lo, mid input and vin_hi of every supply, with the self-start boundary of ring3 at each supply, and every field must be of its kind.

On the record of ring3's whole sign-off run of 2026-12-24 22:33 UTC at commit 570350f (SIGNOFF PASS), the fit of the tuning points at tt gives 2140.82 MHz/V and 1.68244 % against the tune bench's 2140.82 MHz/V and 1.68239 %. f0 per current there is 629.553 MHz over 42.934 uA, 14.66 MHz/uA, which tests/test_rival.py holds to a hand calculation. The same run's tune bench printed a KVCO of 1684.94 MHz/V at ss and 2928.45 MHz/V at ff with 1.24943 % and 2.03121 % of deviation, where the fit of the recorded points gives 1684.94 and 2928.45 MHz/V and 1.24942 % and 2.03123 %.

Figures are rounded to four significant digits, in fixed notation down to 0.0001 and in exponent form below it (the swing of a stopped ring).

## Results

The record of the views is the whole sign-off run of 2026-12-24 22:33 UTC at commit 570350f (SIGNOFF PASS, faults 9 of 9), and the model check below was run on it by `make model-check` the same day. The model's greatest frequency error lies at a midpoint between the bench's inputs at every corner, at 0.72 V, the first midpoint, at ss and ff and at 0.82 V at tt.

| corner | greatest frequency error | at VIN | model | extracted | df/dVDD at mid input, model and push bench |
|---|---|---|---|---|---|
| tt | -0.017 % | 0.82 V | 574.36 MHz | 574.46 MHz | -146.7 MHz/V |
| ss | -0.008 % | 0.72 V | 317.77 MHz | 317.79 MHz | -124.2 MHz/V |
| ff | -0.043 % | 0.72 V | 430.94 MHz | 431.13 MHz | -192.5 MHz/V |

At the bench's own inputs the model reproduces the extracted frequency within 0.001 %, because the spline passes through them. The model's df/dVDD equals the push bench's at its three inputs within 0.001 %, because the quadratic passes through them too, so the pushing comparison guards the sign, the scale and the input at which the slope is taken, not the shape between the inputs.

`make xschem-check` on 2026-12-24 gave 847.104 MHz from the xschem testbench and 847.095 MHz from the tune bench on the schematic at tt and 0.845 V.
