# Slow supply ramps

These runs hold GATE high while both supplies ramp over 10 us, in either order, at every corner and
at both ends of the temperature range. The second supply starts when the first is up, and GATE
falls 100 ns after both are up. V_DT is 0 V and no photon arrives. A pixel must give no OUT edge
while GATE is high, and must be armed soon after GATE falls.

The testbench is `benches/startup_gated.sp` with the ramps of `curves/ramps.toml`, and the pixel is
extracted whole from its layout (capacitance only).

The record was made by `make slow-ramps` (`python3 tools/slow_ramps.py`), which runs

    signoff sim curves/ramps.toml startup_gated --corner tt,ss_cold,ff_hot --at temp=-20,85 -j 2 --out build/records/slow_ramps

| corner | temperature (C) | order | OUT edges | armed after GATE falls (ns) | simulator stop |
|---|---|---|---|---|---|
| tt | -20 | VDDH first | 0 | 2.53 | |
| tt | -20 | VDD first | 0 | 2.53 | |
| tt | 85 | VDDH first | 0 | 2.98 | |
| tt | 85 | VDD first | 0 | 2.98 | |
| ss_cold | -20 | VDDH first | 0 | 3.83 | |
| ss_cold | -20 | VDD first | 0 | 3.83 | |
| ss_cold | 85 | VDDH first | 0 | 4.19 | |
| ss_cold | 85 | VDD first | 0 | 4.19 | |
| ff_hot | -20 | VDDH first | 0 | 1.88 | |
| ff_hot | -20 | VDD first | 0 | 1.87 | |
| ff_hot | 85 | VDDH first | 0 | 2.28 | |
| ff_hot | 85 | VDD first | 0 | 2.28 | |
