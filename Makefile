# KoltermReg

SIGNOFF := signoff
CONFIG := signoff/koltermreg.toml
SIM := $(SIGNOFF) sim $(CONFIG)

.PHONY: main test signoff loop clean

# load function and step at typical
main:
	$(SIM) func --corner typical --samples 0
	$(SIM) step --corner typical --samples 0

# measurement tests
test:
	python3 -m pytest -q tests

# every row at every corner, as CI runs it
signoff:
	$(SIGNOFF) run $(CONFIG)

# both loops at every locked load, typical
loop:
	$(SIM) loop --corner typical --samples 0

clean:
	rm -rf build
