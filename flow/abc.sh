#!/usr/bin/env bash
# ABC for yosys, one process a run
exec yosys-abc "$@"
