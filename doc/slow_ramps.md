# Slow supply ramps

These runs hold GATE high while both supplies ramp over 10 us, in either order, at every corner and
at both ends of the temperature range. The second supply starts when the first is up, and GATE
falls 100 ns after both are up. V_DT is 0 V and no photon arrives. A pixel must give no OUT edge
while GATE is high, and must be armed soon after GATE falls.

The testbench is `benches/startup_gated.sp` with the ramps of `curves/ramps.toml`, and the pixel is
extracted whole from its layout (capacitance only).

The record was made by `make slow-ramps` (`python3 tools/slow_ramps.py`), which runs

    signoff sim curves/ramps.toml startup_gated --corner tt,ss_cold,ff_hot --at temp=-20,85 -j 3 --out build/records/slow_ramps

| corner | temperature (C) | order | OUT edges | armed after GATE falls (ns) | simulator stop |
|---|---|---|---|---|---|
| tt | -20 | VDDH first | 0 | 2.45 | |
| tt | -20 | VDD first | 0 | 2.45 | |
| tt | 85 | VDDH first | 0 | 2.90 | |
| tt | 85 | VDD first | 0 | 2.90 | |
| ss_cold | -20 | VDDH first | 0 | 3.70 | |
| ss_cold | -20 | VDD first | 0 | 3.70 | |
| ss_cold | 85 | VDDH first | 0 | 4.08 | |
| ss_cold | 85 | VDD first | 0 | 4.08 | |
| ff_hot | -20 | VDDH first | 0 | 1.83 | |
| ff_hot | -20 | VDD first | 0 | 1.82 | |
| ff_hot | 85 | VDDH first | 0 | 2.23 | |
| ff_hot | 85 | VDD first | 0 | 2.23 | |
