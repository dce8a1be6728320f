# ======================================================================
# Makefile : tools, tests and sign-off runs of the write data slice
# ======================================================================

CXX      ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -Werror
BIN      := build/bin
CONFIG   := signoff/huadq.toml

TOOLS :=
TESTS :=

.PHONY: all tools test lane signoff clean

all: tools

# Each part adds its tools and tests to TOOLS and TESTS.
include $(sort $(wildcard model/*/rules.mk))
include $(sort $(wildcard tests/*/rules.mk))

tools: $(TOOLS)

$(BIN):
	mkdir -p $@

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

test: tools
	bash tests/run.sh $(TESTS)

# ----------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------

lane: tools
	signoff sim $(CONFIG) lane --corner tt

signoff: tools
	signoff run $(CONFIG)

clean:
	rm -rf build
