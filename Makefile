# MagazineSRAM: the commands a user types. Run from the project's root.
#   make array CORNER=tt VDD=1.0            checkerboard and inverse through the transistor macro
#   make margins CORNER=ss VDD=0.9 TEMP=0   write margin and hold SNM, fixed-seed mismatch run
#   make layout                             draw the bitcell array, then extract it with Magic
#   make test                               pytest, then the whole sign-off runs
#   make generate                           rewrite the generated netlists and decks (array, checkerboards, sleep)
#   make screen                             March C- in screen mode on the model (Icarus)
#   make screen-macro WORDS=2 SCREEN_ONLY=1  March C- controller against the transistor macro at tt
# CORNER is a process: tt ss ff sf fs. VDD is 0.9 to 1.1 V.
SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt
VDD ?= 1.0
TEMP ?= 27
SAMPLES ?= 50
WORDS ?= 32
BACKGROUNDS ?= 4
SCREEN_ONLY ?= 0
CYCLES ?= 0
CONFIGS := signoff/sram.toml signoff/array.toml
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_GDS := build/gds/sram_array.gds

.PHONY: array margins test pytest signoff generate gds layout screen screen-macro check-args

generate:
	$(PYTHON) cells/gen_array.py
	$(PYTHON) analysis/checkerboard.py
	$(PYTHON) analysis/sleep_deck.py

check-args:
	@$(PYTHON) analysis/run_array.py --check --process "$(CORNER)" --vdd "$(VDD)"

array: check-args
	$(PYTHON) analysis/run_array.py --process "$(CORNER)" --vdd "$(VDD)"

margins:
	$(PYTHON) analysis/run_margins.py --process "$(CORNER)" --vdd "$(VDD)" --temp "$(TEMP)" --samples "$(SAMPLES)"

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Pending items (signoff/pending):"; sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done
	$(PYTHON) analysis/bench_times.py build/signoff/sram/spec

test: pytest signoff

gds:
	$(KLAYOUT_PYTHON) layout/draw_array.py $(LAYOUT_GDS)

layout: gds
	signoff extract signoff/array.toml sram_array

screen:
	$(PYTHON) tb/run_bist.py --screen

# The whole test by default (13 hours of ngspice at a 10 ns controller period, 100 times that at 1 us); WORDS, BACKGROUNDS and SCREEN_ONLY narrow
# it, and CYCLES stops the transient early.
screen-macro:
	$(PYTHON) analysis/screen_macro.py --words "$(WORDS)" --backgrounds "$(BACKGROUNDS)" --screen-only "$(SCREEN_ONLY)" --cycles "$(CYCLES)"
