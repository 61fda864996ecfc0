# PRAWN: two commands do everything on a fresh machine.
#   make stage   target -> tables (if missing), paper relations, sizing report,
#                sized op-amp and stage netlists, the op-amp's layout and
#                then the whole stage's, each signed off (kit DRC and LVS,
#                ring and shield checks) and extracted, the short check
#                over corners and Monte Carlo with the op-amp's rows also
#                on its extracted netlist and the stage's on the extracted
#                stage, and the datasheet (datasheet/<target>.md); its
#                run record build/make_stage_time.md
#   make test    the tcltest suite; last line "N passed, N failed"
TARGET ?= targets/adc10b20m.tcl
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
TCLSH ?= tclsh
# check form: short (typical and each row's worst corner of the last full
# form) or full
FORM ?= short
# where prawn signoff puts the extracted design: build/extracted/<name>
# (a target file is named as the target it names)
EXTRACTED ?= build/extracted/$(basename $(notdir $(TARGET)))
NTABLES = $(words $(wildcard tables/*.tsv))
# the run record of make stage: each prawn step adds its times to it
# (prawn::timing); the last step writes build/make_stage_time.md, the
# figures the README quotes (reports/make_stage_time.md is the copy the
# README is held to)
TIMES = $(CURDIR)/build/make_stage_time.tsv
stage: export PRAWN_TIMES = $(TIMES)

.PHONY: stage test deps char clean tables
stage: deps tables
	$(TCLSH) bin/prawn times begin $(TIMES)
	$(TCLSH) bin/prawn gmidmax
	$(TCLSH) bin/prawn paper
	$(TCLSH) bin/prawn spec
	$(TCLSH) bin/prawn size $(TARGET)
	$(TCLSH) bin/prawn signoff $(TARGET)
	$(TCLSH) bin/prawn check $(TARGET) -form $(FORM) -extracted $(EXTRACTED)
	$(TCLSH) bin/prawn datasheet $(TARGET)
	$(TCLSH) bin/prawn times report $(TIMES) build/make_stage_time.md

# The tables are committed; they are regenerated only when missing.
tables:
	@if [ $(NTABLES) -lt 18 ]; then $(TCLSH) bin/prawn char; fi

char: deps
	$(TCLSH) bin/prawn char

test: deps
	$(TCLSH) tests/all.tcl

deps:
	@sh scripts/deps.sh

clean:
	rm -rf build
