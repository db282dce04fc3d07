"""Bospur flow package: the one place where running the kit's tools lives.

Modules:
    env      -- project paths, PDK checks, tool environment
    spec     -- the single specification table (spec/spec.yaml): load and validate
    xschem   -- netlisting schematics (simulation and LVS views), symbols
    ngspice  -- batch ngspice runner: corner sets, Monte Carlo, result files
    cace     -- running a block's CACE datasheet and reading its results
    check    -- hold measured figures against the spec table, print the table
    drc/lvs  -- the kit's KLayout DRC and LVS decks, results read back and judged
    pex      -- parasitic extraction with klayout-pex
    layout   -- small helpers for KLayout layout scripts (PCells, wiring, pins)
    faults   -- planted faults: apply, run the check that must catch them
"""
