# sesringsizer

sesringsizer sizes ring-oscillator VCOs for open-loop VCO ADCs and proves the result on sky130A at a 1.2 V supply. The first block is ring3, three two-device delay cells in a loop. Each cell has an NMOS transconductor (sky130_fd_pr__nfet_01v8_lvt) with its gate on the control input VIN and a PMOS load (sky130_fd_pr__pfet_01v8_lvt) whose gate is driven by the previous phase. The NMOS current sets the falling edge and the difference of the PMOS and NMOS currents sets the rising edge, so the frequency rises with VIN.

| port | direction | function |
|---|---|---|
| VIN | input | control voltage on every NMOS gate |
| PH0, PH1, PH2 | output | ring phases, PHn drives the PMOS gate of cell n+1; they do not swing rail to rail |
| VDDR | supply | ring supply on its own strap |
| VSS | ground | NMOS sources, substrate and guard ring |

The phases do not swing rail to rail, and a sky130_fd_sc_hd__dfxtp_1 on the 1.2 V supply is not known to read them. The datasheet (Ports) says what loads them in the benches and what is to read them.

The block is built from source in three steps. The design file designs/ring3.toml holds the sizing, written by the sizing step `python -m sesringsizer size` from the specification, the device fits, the start-up study, the flip-flop's D pin in the kit's Liberty and the wiring of the last extracted layout (Sizing). `python -m sesringsizer characterise` fits K', Vth and lambda of both devices at the design's lengths and at every corner of the limits file, and writes runs/devices.csv and the gm/ID tables runs/gmid_DEVICE_CORNER.csv (Device characterisation). `python -m sesringsizer predict` turns the fits into the least W/L ratio at which the ring starts by itself (runs/startup.csv), and `python -m sesringsizer study` finds that ratio in ngspice at every corner (tests/cases/startup_boundary.csv); the document Start-up compares the two. `python -m sesringsizer netlist` renders templates/ring3.spice.j2 into cells/ring3.spice, with drain and source areas taken from the layout rules, and writes the input span to benches/ring3_span.inc. layout/ring3.py draws the block with laygo2 into build/gds/ring3.gds.

The specification is the locked signoff/ring3.limits.toml. The lock also holds signoff/csring3.limits.toml for the current-starved rival csring3, three inverters between an NMOS starving device on VIN and a PMOS starving device mirrored from a VIN-driven bias branch of its own widths, with the same ports as ring3. The same sizing step sizes it to ring3's extracted f0 and KVCO from a cell model of its own (templates/csring3.spice.j2, cells/csring3.spice, layout/csring3.py; Sizing, csring3). Its last run reached the round limit without settling, and designs/csring3.toml holds the extracted candidate that the step chose there (plan:size:csring3 in signoff/pending). signoff/csring3.toml runs its whole sign-off with ring3's six benches, written for csring3 by `make benches`, and faults of its own, and ends SIGNOFF OPEN on the aggressor row, which csring3 misses (csring3:spec:aggressor in signoff/pending), and the document ring3 and csring3 sets both rings side by side after extraction, with their comparison at lower supplies. The lock holds signoff/vga.limits.toml too, the specification of the VGA that drives the inputs of two rings in a pseudo-differential VCO ADC. The sizing step sizes it from the hand sizing of the document VGA with an amplifier cell model of its own (Sizing, VGA) into designs/vga.toml, which is rendered through templates/vga.spice.j2 into cells/vga.spice and described in the document VGA. signoff/vga.toml holds it to its specification on its schematic, with ring3's extracted netlist as the load on each output, through six benches of its own (benches/vga_*.sp, measured through sesringsizer.vga_measure) and four planted faults. The VGA has no layout yet, so its rows on an extracted netlist stand in signoff/pending (plan:block:vga). The configuration signoff/ring3.toml names the schematic, the layout, the "rc" parasitics, the benches startup, tune, push, aggressor, mc and jitter, whose post scripts (benches/*.py) measure the waveforms through sesringsizer.measure (Benches), and the planted faults under tests/faults. Every figure not met yet and every part of the plan not built yet has a row in signoff/pending.

## Views

ring3 is handed over with an xschem symbol and testbench (xschem/ring3.sym, xschem/tb_ring3.sch, with the project's xschemrc), a LEF abstract (lef/ring3.lef), a Verilog-A model (veriloga/ring3.va, compiled by OpenVAF and loaded in ngspice with pre_osdi) and a datasheet (doc/datasheet/ring3.md with the tuning plot ring3_tuning.png). Each is written by a generator from committed files, and signoff's rebuilt check holds the committed copies to a fresh build. The model and the datasheet are made from the figures of a whole sign-off run, which `make record` copies into runs/ with the date and commit of the run (Views of ring3).

## Setting up

The machine needs ngspice, Magic, netgen, KLayout, xschem, OpenVAF and the sky130A kit under PDK_ROOT, Python 3.11, 3.12 or 3.13, and the sign-off command `signoff`, which this project uses as it is installed. The virtual environment is made with the first `python3` on PATH, which must be one of these. gdspy has no binary wheel for Linux, so it is compiled at installation with the C++ compiler and the headers of that Python. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is listed in signoff/pending.

    make
    make test

`make` runs the chain characterise, predict, size, netlist, layout, the views and the whole sign-off. The sizing step takes several hundred ngspice runs and rewrites designs/ring3.toml and the committed run files, so it is not part of `make test`. `make test` reruns the start-up study and holds it within 2 % of the committed boundary file, then runs every test, among them a fresh device characterisation that must match the committed runs/ tables, the layout check, the views and the whole sign-off, and after it the xschem check, the model check and the record check, then csring3's layout check, whole sign-off and record check, and last the VGA's sign-off on its schematic. Both first install the pinned Python packages of pyproject.toml into the virtual environment .venv (VENV=folder names another), and CI calls `make test` with a fresh one.

## Other targets

| target | what it does |
|---|---|
| make characterise | runs/devices.csv and runs/gmid_*.csv from the design file and the limits file |
| make characterise-vga | runs/vga/devices.csv and runs/vga/gmid_*.csv, the VGA's pair, steering device and load at the VGA's bias and at every corner of signoff/vga.limits.toml |
| make predict | runs/startup.csv from runs/devices.csv and the design file |
| make size | designs/ring3.toml, runs/sizing.csv, the final device tables, runs/startup.csv and tests/cases/startup_boundary.csv; with DESIGN=designs/csring3.toml, designs/csring3.toml, runs/sizing_csring3.csv and the device tables in runs/csring3/; with DESIGN=designs/vga.toml, designs/vga.toml, runs/sizing_vga.csv and the device tables in runs/vga/, after drawing ring3, whose extracted input the VGA's model reads. A sizing that has not settled at the round limit writes its best extracted candidate with status candidate, prints the rows it misses and exits non-zero |
| make study | tests/cases/startup_boundary.csv, the ngspice self-start boundary at every corner |
| make study-check | a fresh study in build/study, compared with the committed boundary file |
| make boundary-test | the start-up prediction against the committed boundary (the command of two faults) |
| make netlist | cells/ring3.spice and benches/ring3_span.inc from the design file (cells/csring3.spice and benches/csring3_span.inc with DESIGN=designs/csring3.toml, cells/vga.spice and benches/vga_bias.inc with DESIGN=designs/vga.toml) |
| make layout | build/gds/ring3.gds (build/gds/csring3.gds with DESIGN=designs/csring3.toml) |
| make pytest | the Python tests alone |
| make benches | build/benches/BLOCK/, the committed decks with ring3's name and span file replaced by the block's, for DESIGN=designs/csring3.toml (Benches) |
| make check-layout | the layout check of build/gds/ring3.gds (build/gds/csring3.gds with DESIGN=designs/csring3.toml; Layout of ring3 and csring3) |
| make crossings | startup, tune and push at slow-cold, fast-hot and tt at 1.14 V and 1.26 V for both rings, outside CI (Crossed corners) |
| make rival-signoff | csring3's netlist, layout check, benches and whole sign-off (signoff/csring3.toml) |
| make vga-signoff | ring3's layout, the VGA's netlist and bias include (cells/vga.spice, benches/vga_bias.inc), and the VGA's sign-off on its schematic with ring3's extracted netlist as the load (signoff/vga.toml) |
| make rival-linearity | runs/linearity_csring3.csv, the csring3 model's least deviation from a straight tuning line against KVCO over f0 at tt, its point at ring3's ratio run in ngspice, and the design with its width levers in the model and in ngspice, outside CI (Sizing, Linearity at ring3's ratio) |
| make sweep | the tune bench with 31 points, 10 mV apart over a 300 mV span, instead of the 7 run in CI; for csring3 after `make benches DESIGN=designs/csring3.toml`, with DESIGN=designs/csring3.toml CONFIG=signoff/csring3.toml |
| make lef | build/lef/ring3.lef, the LEF abstract of build/gds/ring3.gds, of which lef/ring3.lef is a copy |
| make xschem-views | build/views/xschem/, the symbol and testbench from the design file and the tt corner of the limits file |
| make veriloga | build/views/veriloga/ring3.va from runs/tuning_ring3.csv and runs/push_ring3.csv, compiled into build/views/ring3.osdi |
| make datasheet | build/views/datasheet/ring3.md and ring3_tuning.png from the design, limits and run files |
| make views | lef, xschem-views, veriloga and datasheet |
| make xschem-check | the xschem testbench netlisted by xschem and run in ngspice, within 1 % of the tune bench's f0 on the schematic at tt |
| make model-check | the Verilog-A model against the extracted tuning curve of the last sign-off run, within 2 %, and its df/dVDD within 10 % of the push bench's |
| make record-check | every row figure of the last sign-off run except the jitter, and the wiring, within 1 % of runs/signoff_ring3.csv |
| make record | runs/signoff_ring3.csv, tuning_ring3.csv, push_ring3.csv, crossings_ring3.csv and model_ring3.csv from the last whole sign-off, crossing and model-check runs |
| make record-csring3 | runs/signoff_csring3.csv, tuning_csring3.csv, push_csring3.csv and crossings_csring3.csv from csring3's last whole sign-off and crossing runs |
| make record-check-csring3 | every row figure of csring3's last sign-off run except the jitter, and the wiring, within 1 % of runs/signoff_csring3.csv |
| make rival-study | runs/supply_rival.csv: both extracted rings at tt with VDDR and the flip-flops at 1.2, 1.0 and 0.9 V, kicked and from a supply ramp at each span input, ring3 at csring3's f0, and ring3's self-start boundary at each supply; about ten minutes on two cores, outside CI |
| make rival | doc/rival.md from both rings' records, runs/supply_rival.csv and the verdict in doc/rival_notes.md |
| make update-views | the views built again and copied over the committed ones |
