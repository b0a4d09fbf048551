# Planted faults

This folder holds patches that plant a deliberate bug in a copy of the project. Each patch begins with lines saying that it is a deliberate test bug.

| Patch | Applied by | Must be caught by |
|---|---|---|
| bank_voter_tied.patch | tests/test_bank_bench.py | the register bank testbench, which must fail when a single copy is forced |
| hw_tap_contacts.patch | signoff's faults check (hw_tap) and tests/test_harden_faults.py | `hiward harden`, with HW.TAP as its only rule |
| hw_cnt_contact.patch | signoff's faults check (hw_cnt) and tests/test_harden_faults.py | `hiward harden`, with HW.CNT as its only rule |
| hw_ring_gap.patch | signoff's faults check (hw_ring) and tests/test_harden_faults.py | `hiward harden`, with HW.RING as its only rule |

The three hardening patches change hiward/layout.py so that the generator draws less than it records. Its own designed-value check then passes, and the damage reaches the deck, as a generator bug would.
