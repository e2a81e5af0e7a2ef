# Crossings

Each block testbench in benches/blocks/ is run once at each corner below, outside CI, at the crossings that the specification's ranges allow: slow and cold at high supplies, fast and hot at low supplies, and the passives against the transistors. This record was made by `make crossings`, which runs `signoff sim crossings/crossings.toml det lshift seq switch timer -j 2 --out build/crossings` and then writes this page with tools/crossings_record.py from the run's log. The run times are wall-clock times of one ngspice run on one thread.

## Corners

| corner | process | passives | VDD (V) | VDDH (V) | temperature (C) |
|---|---|---|---|---|---|
| ss_cold_high | ss | res wcs, cap wcs, hbt wcs | 1.32 | 3.63 | -20 |
| ff_hot_low | ff | res bcs, cap bcs, hbt bcs | 1.08 | 2.97 | 85 |
| ss_bcs_hot | ss | res bcs, cap bcs, hbt bcs | 1.08 | 2.97 | 85 |
| ff_wcs_cold | ff | res wcs, cap wcs, hbt wcs | 1.32 | 3.63 | -20 |

## Figures

### det

Cells: det (extracted layout), seq (extracted layout).

| figure | ss_cold_high | ff_hot_low | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|
| delay_ns | 0.3182 | 0.2293 | 0.362 | 0.1969 |
| rise_ns | 0.2757 | 0.1987 | 0.3296 | 0.1575 |
| fall_ns | 0.2467 | 0.2174 | 0.3476 | 0.1618 |
| trip_v | 0.4874 | 0.3623 | 0.3842 | 0.4536 |
| anode_trip_v | 0.4876 | 0.3624 | 0.3844 | 0.4538 |
| sense_max_v | 0.8486 | 1.036 | 0.9291 | 0.9627 |
| run time (s) | 4 | 4 | 4 | 4 |

### lshift

Cells: lshift (extracted layout).

| figure | ss_cold_high | ff_hot_low | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|
| y_rise_ns | 0.4091 | 0.4797 | 0.6594 | 0.3041 |
| yb_fall_ns | 0.4783 | 0.5737 | 0.7823 | 0.3569 |
| off_fall_ns | 0.2284 | 0.2226 | 0.3572 | 0.155 |
| y_fall_ns | 0.459 | 0.5552 | 0.7488 | 0.3436 |
| yb_rise_ns | 0.3303 | 0.3934 | 0.5395 | 0.2466 |
| off_rise_ns | 0.823 | 1.035 | 1.38 | 0.6232 |
| run time (s) | 9 | 9 | 9 | 9 |

### seq

Cells: seq (extracted layout).

| figure | ss_cold_high | ff_hot_low | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 |
| det_to_q_ns | 0.3128 | 0.317 | 0.5149 | 0.2107 |
| det_to_out_ns | 0.239 | 0.2437 | 0.3968 | 0.1605 |
| abort_ns | 0.2311 | 0.253 | 0.3953 | 0.1635 |
| tend_to_r_ns | 0.4059 | 0.4238 | 0.6834 | 0.2789 |
| run time (s) | 12 | 11 | 12 | 13 |

### switch

Cells: switch (extracted layout).

| figure | ss_cold_high | ff_hot_low | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|
| anode_v | 2.447 | 2.449 | 2.451 | 2.445 |
| quench_ns | 0.3932 | 0.1958 | 0.2644 | 0.2632 |
| reset_ns | 0.4886 | 0.5945 | 0.7296 | 0.3909 |
| trip_ns | 0.3889 | 0.4523 | 0.5639 | 0.3063 |
| rlate_ns | 0.9706 | 1.022 | 1.306 | 0.752 |
| rlate_margin | 2.496 | 2.26 | 2.315 | 2.455 |
| run time (s) | 1 | 1 | 1 | 1 |

### timer

Cells: timer (extracted layout).

| figure | ss_cold_high | ff_hot_low | ss_bcs_hot | ff_wcs_cold |
|---|---|---|---|---|
| trip_v | 0.6776 | 0.5786 | 0.5511 | 0.6914 |
| delay_0v_ns | 249.5 | 231.6 | 379.1 | 163.3 |
| ramp_0v_ns | 248.8 | 231.1 | 377.6 | 163 |
| delay_0v29_ns | 126 | 23.18 | 54.71 | 40.91 |
| ramp_0v29_ns | 122 | 18.59 | 47.07 | 37.87 |
| delay_1v08_ns | 2.561 | 2.848 | 3.929 | 1.947 |
| ramp_1v08_ns | 0.8472 | 0.7241 | 1.131 | 0.6018 |
| run time (s) | 4 | 4 | 5 | 5 |

## Rows

The rows of crossings/crossings.toml, as signoff judged them.

| row | figure | result |
|---|---|---|
| det_delay | det.delay_ns | met: 0.3620277 ns (at most 0.5) at ss_bcs_hot; 4 values from 0.19691 to 0.36203 |
| det_sense_level | det.sense_max_v | met: 1.03653 V (at most 1.32) at ff_hot_low; 4 values from 0.84864 to 1.0365 |
| lshift_quench_edge | lshift.yb_fall_ns | met: 0.7822746 ns (at most 0.8) at ss_bcs_hot; 4 values from 0.3569 to 0.78227 |
| switch_replica_margin | switch.rlate_margin | met: 2.259493 (at least 1.7) at ff_hot_low; 4 values from 2.2595 to 2.4956 |
| timer_short | timer.delay_1v08_ns | met: 3.929427 ns (at most 5) at ss_bcs_hot; 4 values from 1.9468 to 3.9294 |
| timer_hold_long | timer.delay_0v_ns | met: 163.2817 ns (at least 100) at ff_wcs_cold; 4 values from 163.28 to 379.05 |
| seq_function | seq.errors | met on the schematic: 0 (at most 0) at ss_cold_high; 4 values from 0 to 0 |

## Failures and misses

Every run gave all of its figures, and every row was met.
