# anabist: set-up, tests, grading. `make help` lists the targets.
PYTHON ?= python3
LAB    ?= all
N      ?= 200
SUDO   ?= $(if $(filter 0,$(shell id -u)),,sudo)

.PHONY: help setup check test open release bench grade mc full datasheets hand-analysis lna lab01 lab02 lab03 lab04 clean

help:
	@echo "make setup        install the Python packages and bubblewrap, check ngspice 45, Magic 8.3, netgen, Yosys, sky130A, the sandbox"
	@echo "make test         the test suite (short form of every lab, planted faults, core), then the open list"
	@echo "make open         the one list of rows without a passing measurement in the short form (grades what it must)"
	@echo "make release N=3  cut release N (README table, git tag release-N); refused while a row of release <= N is open"
	@echo "make bench        kit load time (.lib vs written-out section) and each lab's grade time, with nproc"
	@echo "make grade        grade every landed lab's reference (short form), print the spec tables"
	@echo "make mc LAB=01 N=500   Monte Carlo with N seeds"
	@echo "make full LAB=01  every corner (5 processes x 3 supplies x 3 temperatures) and 200 seeds"
	@echo "make datasheets   regenerate labs/*/datasheet.md, the plots in build/ and the README's Release 1 table"
	@echo "make hand-analysis  regenerate specs/hand_analysis.md (the Release 1 milestone's analysis)"
	@echo "make lna | lab01 | lab02 | lab03 | lab04   grade one lab"

# bubblewrap (Debian's package) is the sandbox every tool run on a design goes through
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v bwrap >/dev/null || { $(SUDO) apt-get install -y -q bubblewrap >/dev/null \
	  || { $(SUDO) apt-get update -q >/dev/null && $(SUDO) apt-get install -y -q bubblewrap >/dev/null; }; }
	$(PYTHON) -m anabist check

check:
	$(PYTHON) -m anabist check

# The open list is printed whether the tests passed or not; it does not decide the exit code.
test:
	@rc=0; $(PYTHON) -m pytest -q -ra tests || rc=$$?; \
	echo; $(PYTHON) -m anabist open --stored || true; exit $$rc

open:
	$(PYTHON) -m anabist open

release:
	$(PYTHON) -m anabist release $(N)

bench:
	$(PYTHON) -m anabist bench

grade:
	$(PYTHON) -m anabist grade all

mc:
	$(PYTHON) -m anabist grade $(LAB) --mc $(N)

full:
	$(PYTHON) -m anabist grade $(LAB) --form full --mc $(N)

datasheets:
	$(PYTHON) -m anabist datasheet all

hand-analysis:
	$(PYTHON) -m anabist hand-analysis

lna:
	$(PYTHON) -m anabist grade 00
lab01:
	$(PYTHON) -m anabist grade 01
lab02:
	$(PYTHON) -m anabist grade 02
lab03:
	$(PYTHON) -m anabist grade 03
lab04:
	$(PYTHON) -m anabist grade 04

clean:
	rm -rf build .pytest_cache
