# Planted faults

This folder holds patches that plant a deliberate bug in a copy of the project. Each patch begins with lines saying that it is a deliberate test bug.

| Patch | Applied by | Must be caught by |
|---|---|---|
| bank_voter_tied.patch | tests/test_bank_bench.py | the register bank testbench, which must fail when a single copy is forced |

The hardening faults of the plan are signoff [[fault]] entries and come with the hardening decks, so the folder holds none of them yet, and signoff/pending lists each of them as a plan:fault row.
