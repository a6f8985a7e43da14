Raw file reader
===============

Design
------

Every bench post, the trim search and the model read ngspice's raw files
through ``hutir/rawfile.py``. It reads the binary and the ASCII form, every
plot of a file that ``set appendwrite`` grew, and rejects a file that is
truncated anywhere, a garbled header or value and trailing bytes. Its cases
are in ``tests/test_rawfile.py``.

Failure
-------

The spicelib package (1.6.4, from PyPI) was tried in its place, on the
files that the cases of ``tests/test_rawfile.py`` write with ngspice 45 and
on each of their truncations (private probe, ``RawRead`` with the ngspice
dialect, a 20 s limit per file). The table below gives what it did where it
differs from the cases.

.. list-table::
   :header-rows: 1

   * - File
     - spicelib 1.6.4
     - Needed
   * - binary file of three plots grown by appendwrite
     - rejected, "field 'v(in)' occurs more than once"
     - three plots, as the trim search writes 32 of them
   * - ASCII file written by ``ngspice -b -r``
     - no result within 20 s
     - one transient and one AC plot
   * - ASCII file cut in the middle of a number
     - accepted, 115 points
     - rejected
   * - file cut inside the header, and an empty file
     - accepted, no plot
     - rejected

It read the binary and ASCII files of one plot, the ASCII file of three
plots and every binary truncation as the cases expect.

Fix
---

The project keeps its own reader. A truncated or garbled raw file fails
every bench that reads it, and the truncated-file cases still run in CI.
