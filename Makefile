# cuedrive build and checks
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all tables sizing rtl test signoff typical clean

all: tables rtl

include $(wildcard mk/*.mk)

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
