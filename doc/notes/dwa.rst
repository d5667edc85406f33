DWA logic notes
===============

These are the failures met while bringing up the DWA logic and its
co-simulation, each with its cause and fix. The logic has no corners, so
every run named here is a single run.

1. Pointer unknown in the Icarus replay
---------------------------------------

The RTL replay of the rotation table (tests/test_dwa.py, Icarus) read the
pointer, sel and dout as unknown in every cycle. The testbench declared pd
high from time zero, and an ``always_ff`` sensitive to ``posedge pd`` sees
no edge on a value that is set at time zero, so the pointer never cleared.
The testbench now raises pd after time zero and releases it before the first
clock. Note that the pointer also clears on any falling clock edge while pd
is high, so a reset test must either give pd an edge or run the clock
during power-down.

2. Rotation check that passed without reading
---------------------------------------------

The first cut of benches/tb_dwa.sp printed zero failures although none of
its per-cycle words had been computed. In an ngspice ``.control`` line a
``>`` is an output redirect, so every comparison failed to parse and the
count kept its starting value. Vectors made before ``linearize`` also
disappeared, because ``linearize`` switches to a new plot. Comparisons now
use ``gt``, ``eq`` and ``ne``, everything after ``tran`` works in the
linearized plot, and the failure count is the number of cycles less the
cycles whose sel and dout were both read and matched, so a reading that
never happens counts as a failure. A deliberately wrong expected word was
run once by hand and gave one failure per wrong word.

3. Library named .so
--------------------

ngspice's vlnggen script names its library after the first argument ending
in ``.v`` and ignores ``.sv`` sources for that purpose, so the first build
wrote a hidden file ``.so``. mk/logic.mk now writes a ``.v`` stub that
includes the SystemVerilog sources and passes ``-sv`` to Verilator.
