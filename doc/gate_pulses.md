# Short GATE pulses

Each run arms the pixel, puts one GATE pulse on it with no photon near, and sends a photon 25 ns
later. A pulse of any width must leave no count, and the photon must be counted. The source has
100 ps edges and drives the GATE pin through a kit sg13g2_buf_1. Its width is taken at its half
level, and the pin's at VDD/2. V_DT is 1.08 V, and the pixel is
extracted whole from its layout (capacitance only).

The testbench is `benches/gate_pulse.sp` with the corners of `curves/gate_pulses.toml`. The record
was made by `make gate-pulses` (`python3 tools/gate_pulses.py --reuse`), which runs

    signoff sim curves/gate_pulses.toml gate_pulse --corner tt,ss_cold,ff_hot --at width=150e-12,200e-12,210e-12,220e-12,230e-12,240e-12,250e-12,260e-12,270e-12,280e-12,290e-12,300e-12,310e-12,320e-12,330e-12,340e-12,350e-12,360e-12,370e-12,380e-12,390e-12,400e-12,410e-12,420e-12,430e-12,440e-12,450e-12,460e-12,470e-12,480e-12,490e-12,500e-12,550e-12,600e-12,650e-12,700e-12 -j 7 --out build/records/gate_pulses

Counts with no photon, summed over the widths: 0 at tt 27 C, 0 at ss_cold 85 C, 0 at ff_hot -20 C.

| source width (ps) | tt 27 C: pin width (ns), counts with no photon, photon counted | ss_cold 85 C: pin width (ns), counts with no photon, photon counted | ff_hot -20 C: pin width (ns), counts with no photon, photon counted |
|---|---|---|---|
| 150 | 0.134, 0, yes | 0.101, 0, yes | 0.149, 0, yes |
| 200 | 0.194, 0, yes | 0.170, 0, yes | 0.199, 0, yes |
| 210 | 0.206, 0, yes | 0.181, 0, yes | 0.209, 0, yes |
| 220 | 0.216, 0, yes | 0.193, 0, yes | 0.219, 0, yes |
| 230 | 0.227, 0, yes | 0.206, 0, yes | 0.230, 0, yes |
| 240 | 0.237, 0, yes | 0.218, 0, yes | 0.240, 0, yes |
| 250 | 0.247, 0, yes | 0.228, 0, yes | 0.250, 0, yes |
| 260 | 0.258, 0, yes | 0.240, 0, yes | 0.260, 0, yes |
| 270 | 0.267, 0, yes | 0.252, 0, yes | 0.271, 0, yes |
| 280 | 0.277, 0, yes | 0.266, 0, yes | 0.281, 0, yes |
| 290 | 0.288, 0, yes | 0.277, 0, yes | 0.291, 0, yes |
| 300 | 0.298, 0, yes | 0.288, 0, yes | 0.301, 0, yes |
| 310 | 0.308, 0, yes | 0.300, 0, yes | 0.311, 0, yes |
| 320 | 0.318, 0, yes | 0.311, 0, yes | 0.321, 0, yes |
| 330 | 0.328, 0, yes | 0.322, 0, yes | 0.331, 0, yes |
| 340 | 0.338, 0, yes | 0.333, 0, yes | 0.341, 0, yes |
| 350 | 0.348, 0, yes | 0.344, 0, yes | 0.351, 0, yes |
| 360 | 0.358, 0, yes | 0.354, 0, yes | 0.361, 0, yes |
| 370 | 0.368, 0, yes | 0.364, 0, yes | 0.371, 0, yes |
| 380 | 0.378, 0, yes | 0.374, 0, yes | 0.380, 0, yes |
| 390 | 0.388, 0, yes | 0.385, 0, yes | 0.390, 0, yes |
| 400 | 0.399, 0, yes | 0.395, 0, yes | 0.400, 0, yes |
| 410 | 0.409, 0, yes | 0.405, 0, yes | 0.410, 0, yes |
| 420 | 0.419, 0, yes | 0.416, 0, yes | 0.420, 0, yes |
| 430 | 0.430, 0, yes | 0.425, 0, yes | 0.430, 0, yes |
| 440 | 0.440, 0, yes | 0.436, 0, yes | 0.440, 0, yes |
| 450 | 0.450, 0, yes | 0.445, 0, yes | 0.450, 0, yes |
| 460 | 0.460, 0, yes | 0.455, 0, yes | 0.460, 0, yes |
| 470 | 0.470, 0, yes | 0.466, 0, yes | 0.470, 0, yes |
| 480 | 0.480, 0, yes | 0.476, 0, yes | 0.480, 0, yes |
| 490 | 0.489, 0, yes | 0.486, 0, yes | 0.490, 0, yes |
| 500 | 0.500, 0, yes | 0.496, 0, yes | 0.500, 0, yes |
| 550 | 0.550, 0, yes | 0.546, 0, yes | 0.551, 0, yes |
| 600 | 0.599, 0, yes | 0.596, 0, yes | 0.600, 0, yes |
| 650 | 0.648, 0, yes | 0.646, 0, yes | 0.650, 0, yes |
| 700 | 0.697, 0, yes | 0.698, 0, yes | 0.700, 0, yes |
