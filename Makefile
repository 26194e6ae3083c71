# lambdamatch flow

SHELL := bash
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

DESIGN := designs/lna9g5
FRESH := build/lna9g5
SPEC := -f0 9.5G -rs 50 -vcc 2.5 -icc 8m -parasitics $(DESIGN)/parasitics.tcl
LIB := $(wildcard lib/*.tcl) lambdamatch

.PHONY: all setup size emit design netlist gds extract parasitics schematic-png sweep wires em crossings sensitivity vce-peaks cace datasheet set-tables injector set-study check misses signoff test clean

all: netlist gds extract

# Debian packages (tcl, tcllib, make, rsync, python3) and the Python venvs for extraction
setup:
	bash lib/packages.sh
	bash lib/venvs.sh

# Sizing and views, fresh in build/ for the rebuilt check
size: $(FRESH)/sizing.tcl
# The committed wiring capacitance is read, never the current extraction, so that
# make has no cycle from the extraction back to the sizing
$(FRESH)/sizing.tcl: $(LIB) models/inductor.spice $(DESIGN)/parasitics.tcl $(wildcard sweep/*.csv)
	@mkdir -p $(FRESH)
	./lambdamatch size $(SPEC) -o $@

emit: $(FRESH)/xschem/lna9g5.sch
$(FRESH)/xschem/lna9g5.sch: $(FRESH)/sizing.tcl $(LIB)
	./lambdamatch emit -dir $(FRESH) -from $(FRESH)/sizing.tcl
	./lambdamatch layout $(FRESH)

# Copy the fresh views over the committed design
design: emit
	rsync -a --delete --exclude '*.log' --exclude parasitics.tcl $(FRESH)/ $(DESIGN)/

netlist: build/netlist/lna9g5.spice
build/netlist/lna9g5.spice: $(DESIGN)/xschem/lna9g5.sch $(DESIGN)/xschem/lna9g5.sym
	tclsh lib/schematic_netlist.tcl $< $@

# The committed script is run as it is; make design rewrites it
gds: build/gds/lna9g5.gds
build/gds/lna9g5.gds: $(DESIGN)/layout/lna9g5.py
	@mkdir -p build/gds build/tmp/gds
	TMPDIR=$(abspath build/tmp/gds) klayout -zz -rd out=$(abspath $@) -r $<

extract: build/extracted/lna9g5.spice
build/extracted/lna9g5.spice: build/gds/lna9g5.gds build/netlist/lna9g5.spice
	tclsh lib/extract.tcl build/gds/lna9g5.gds lna9g5 build/netlist/lna9g5.spice $@

# Wiring capacitance of the tuned nets from the current extraction, written over the
# committed file; make design then sizes with it. A test in make check fails when the
# committed file is stale.
parasitics: build/extracted/lna9g5.spice
	tclsh lib/parasitics.tcl write $< $(DESIGN)/parasitics.tcl

# Picture of the committed schematic, drawn by xschem under Xvfb (needs xvfb-run)
schematic-png: doc/lna9g5_schematic.png
doc/lna9g5_schematic.png: $(DESIGN)/xschem/lna9g5.sch lib/schematic_png.sh
	bash lib/schematic_png.sh $< $@

# HBT tables from the kit's models, one ngspice job for each Nx and corner, as
# many at once as there are cores; sweep/ holds the committed copy, which
# signoff's rebuilt check holds equal to these
SWEEP := npn13G2 -nx 1:8 -vce 1.0 -corners "typ fast slow" -f "5.8G 9.5G"
sweep: build/sweep/npn13G2_typ.csv
build/sweep/npn13G2_typ.csv: lib/sweep.tcl lib/ngspice.tcl lib/units.tcl lib/cli.tcl lambdamatch
	./lambdamatch sweep $(SWEEP) -out build/sweep

# The charge-collection tables of the SET study (doc/set-model.md); the committed
# copies in designs/lna9g5/set/lut are held equal to these by signoff's rebuilt check
SET_TABLES := -let "10 50 80" -angle "0 15 30"
set-tables: build/set/lut/let10_angle0.tbl
build/set/lut/let10_angle0.tbl: lib/charge.tcl
	tclsh lib/charge.tcl $(SET_TABLES) -out build/set/lut

# The Verilog-A injector of each angle, from its LET 10 table (scale = LET / 10),
# compiled by OpenVAF into build/set/injector
injector: build/set/injector/set_a0.osdi
build/set/injector/set_a0.osdi: lib/injector.tcl lib/charge.tcl $(wildcard $(DESIGN)/set/lut/*.tbl)
	for angle in 0 15 30; do tclsh lib/injector.tcl -table $(DESIGN)/set/lut/let10_angle$$angle.tbl -module set_a$$angle -out build/set/injector || exit 1; done

# The strike study on the extracted block, outside make test: summary, trends
# against a halved step, Q2 against its breakdown voltages, and the plots
set-study: build/extracted/lna9g5.spice build/set/injector/set_a0.osdi
	tclsh lib/setstudy.tcl

# Own check of sp and noise with the RF wires' inductance in series
wires: build/extracted/lna9g5.spice
	tclsh lib/wires.tcl check

# Own check of the current density of every DC path that the layout records,
# against operating points of the schematic netlist
em: build/netlist/lna9g5.spice
	tclsh lib/em.tcl

# Characterisation beyond the signoff corners, kept out of make test
crossings: build/extracted/lna9g5.spice
	tclsh lib/crossings.tcl

# Peak VCE with mismatch at start-up and under drive, and at start-up under a tone
vce-peaks: build/extracted/lna9g5.spice
	tclsh lib/vcepeaks.tcl

sensitivity: build/extracted/lna9g5.spice
	tclsh lib/sensitivity.tcl -supply-corner hbt_bcs_res_bcs_cap_wcs -sp-corner hbt_bcs_res_wcs_cap_bcs -samples 60

# Datasheet views into doc/: S parameters and NF against frequency at tt on the
# extracted netlist, the binding rows at every corner from the last sign-off
# run's values, and the layout's picture; kept out of make test, since it reads
# a sign-off run
datasheet: build/extracted/lna9g5.spice build/gds/lna9g5.gds
	tclsh lib/datasheet.tcl
	klayout -zz -rd gds=build/gds/lna9g5.gds -rd png=doc/lna9g5_layout.png -r lib/klayout/layout_png.py

# CACE on the committed datasheet at the typical condition set, on the
# schematic netlist that CACE makes from the committed schematic; its runs and
# documentation go to build/cace. It exits non-zero when a row fails or a run
# gives no result.
cace: $(DESIGN)/cace/lna9g5.yaml
	PDK=ihp-sg13g2 build/venv/cace/bin/cace $< -s schematic --no-plot -j 2 --no-progress-bar

# Some suites read the built GDS and extracted netlist
check: all injector
	LAMBDAMATCH_FULL=1 tclsh tests/all.tcl

misses: all injector
	LAMBDAMATCH_FULL=1 tclsh tests/all.tcl misses

signoff: all emit sweep set-tables injector
	signoff run signoff/lna9g5.toml; status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: check misses signoff wires em cace

clean:
	rm -rf build
