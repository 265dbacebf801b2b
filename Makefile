CONFIG := signoff/cenzap.toml
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
BENCHES := hbm hold wakeup step release standby blocks

.PHONY: typ corners test

typ:
	@set -e; for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt; done

corners:
	signoff run $(CONFIG)

test:
	python3 -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status
