# KoltermReg

SIGNOFF := signoff
CONFIG := signoff/koltermreg.toml
SIM := $(SIGNOFF) sim $(CONFIG)

.PHONY: main test signoff loop crossings clean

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

# each block's short benches once at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_vddq_high ff_hot_vcc_low ss_rc_low ff_rc_high
CROSS_BENCHES := bias idle dc loop startup rest psrr step
crossings:
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  echo "crossing $$corner"; \
	  $(SIGNOFF) sim crossings/kreg_core.toml ratio --corner $$corner --samples 0 | grep '^ratio'; \
	  for bench in $(CROSS_BENCHES); do \
	    $(SIGNOFF) sim crossings/koltermreg.toml $$bench --corner $$corner --samples 0 | grep "^$$bench"; \
	  done; \
	done 2>&1 | tee build/crossings/results.txt

clean:
	rm -rf build
