# pdboost
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/boost.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: sim test unit signoff lock review clean

# converter at one corner: Vout, efficiency and clock at 2 uA
sim:
	$(SIGNOFF) sim $(CONFIG) steady --corner $(CORNER)

# what CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# design-review runs outside CI (dead time at the input extremes, aux-pump start at slow_cold)
review:
	$(SIGNOFF) sim $(CONFIG) steady --corner fast_hot --at vdd=0.50
	$(SIGNOFF) sim $(CONFIG) steady --corner slow_cold --at vdd=0.30
	$(SIGNOFF) sim benches/blocks/blocks.toml aux_loop --corner slow_cold --at vdd=0.30

clean:
	rm -rf build
