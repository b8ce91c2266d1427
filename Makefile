# ----------------------------------------------------------------------------
# Makefile    build, test and sign-off targets of Eistor
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/eistor.toml

.PHONY: all rtl test signoff clean

all: rtl

rtl: build/rtl/eistor_ctrl.vvp

build/rtl/eistor_ctrl.vvp: rtl/eistor_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
