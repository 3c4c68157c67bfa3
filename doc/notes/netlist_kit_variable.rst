Netlists with every device missing
==================================

The first xschem netlists of the leaf cells carried an 'IS MISSING' line for every MOS and a commented-out ``.subckt``, yet the build went on.
The shell had ``PDK`` set to another kit, the Makefile's ``export PDK ?= ihp-sg13g2`` left it in place, and xschem loaded that kit's set-up instead of SG13G2's.
The rule only checked that the netlist was not empty.

The Makefile now sets ``PDK := ihp-sg13g2`` whatever the environment holds, and the netlist rule fails, removing its output, when a netlist contains 'IS MISSING'.
A fresh clone built clean with ``PDK`` set to another kit in the environment.
