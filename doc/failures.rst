Design failures
===============

Each failure met while designing, with its cause and the fix. Runs are named by bench and corner.

Netlists without children
-------------------------

The first netlists of the levels held "IS MISSING" in place of every child block. The environment sets PDK to
another kit, and the kit's xschemrc builds its symbol paths from it, so the project's own symbols were looked up in
the wrong places. The Makefile now sets PDK to ihp-sg13g2 whatever the environment says, and a netlist that xschem
writes with a non-zero exit fails the build.
