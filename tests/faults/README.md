# Planted faults

This folder holds the patches that signoff's [[fault]] entries apply to a copy of the project. Each patch begins with lines saying that it is a deliberate test bug. The hardening faults of the plan come with the hardening decks, so the folder holds no patch yet, and signoff/pending lists each of them as a plan:fault row.
