# Crossings of the range

The locked corners put ss and sf at 1.08 V and -40 C, and ff and fs at 1.32 V and 85 C. Each
block's shortest bench was also run at the crossings that they leave out, with nominal devices
(no mismatch samples):

| crossing | process | supply | temperature | boost capacitor (cap) |
|---|---|---|---|---|
| ss | ss | 1.08 V | -40 C | wcs, the locked corner itself |
| ff_low | ff | 1.08 V | 85 C | bcs |
| sf_hot | sf | 1.08 V | 85 C | bcs |
| fs_cold | fs | 1.32 V | -40 C | wcs |
| ff_cap_high | ff | 1.32 V | 85 C | wcs, the largest capacitor |
| ss_cap_low | ss | 1.08 V | -40 C | bcs, the smallest capacitor |

signoff's `run` takes only the locked corners, so the crossings are defined in
corners/crossings.toml, which includes signoff/sram16x16.toml, and `make crossings` runs
`signoff sim corners/crossings.toml BENCH --corner C --samples 0` for each bench and crossing, with
the column and the amplifier extracted. A run that fails is logged and the loop goes on.

## Results

Every block works at every crossing. One row misses: the footer's drop, which its row holds to
10 mV at ss only, is 10.6 mV at ff 1.32 V 85 C (10.0 mV at -40 C) with the large capacitor and
9.6 mV at fs cold, since the cell reads with about twice its ss current at 1.32 V. The 10 mV budget
is set at ss, where the read current that the drop takes away is smallest; at 1.32 V the split at
SAE is 243 mV or more in the same runs. It is listed in signoff/pending (crossing_footer_drop). One
budget misses too: the split at SAE, which read_split holds to the plan's 200 mV at ss, is 195.2 mV
at sf hot (196.1 mV in the control bench), and both reads are right there. The split was 206.6 mV
before the wordline enable's pull-ups were cut to 8 um (doc/notes/supply_current.md) and 194.6 mV
with them on the input registers of commit f3327fe (column bench at sf hot); it is listed in
signoff/pending (crossing_read_split). The boost level stays inside -100 to -200 mV, from
-119.0 mV with the small capacitor at ss to -174.2 mV with the large one at ff (column bench). The
smallest time from the output latch's flip to QLE closing is 325.7 ps at fs cold (column bench). The
header meets its off-current row at every crossing (188.4 nA at ff 85 C) and ramps VDDP within
11.6 ns; its droop at the bench's 6 mA reaches 76.4 mV at sf hot, above the plan's 60 mV, while the
droop at each corner's measured peak current stays within it (doc/notes/header_size.md). The
saoffset, readstab and wmargin figures are those of the nominal sample only; their mismatch rows
run at the locked corners.

## Control bench loads

The first crossings run of the control bench gave 295 mV of split at SAE at ss, against 234 mV in
the column bench at the same crossing, although both run the control block, the decoder, one
extracted column and an output latch. Cause: the control bench still lumped the other fifteen
columns with the loads of the schematic column (25.5 fF a wordline, 65 to 98 fF a column line),
while the column bench takes them from the extracted column (44 fF a wordline, 35 to 97 fF with
wire). Fix: the control bench takes the column bench's loads, and its rows below are from the
run after the change; its split at ss is then 234.4 mV.

## Runs

The table below was written by tools/crossings_table.py from the logs of `make crossings`,
extracted column and amplifier, schematic control, decoder, header and output latch. Its column and
control rows are from those two benches at every crossing on commit ff1411f, the others from the
working tree of 2026-12-25 (commit 11ed6ef: column redrawn with its retention rail, header at 450 um
and L 0.30 um), whose circuits under those benches are those of ff1411f; only the wordline enable
and the input registers, which the column and control benches run, changed in between.
The column bench runs at -40 and 85 C at each crossing, since the footer_drop row carries both
temperatures.

| bench | crossing | figures | rows |
|---|---|---|---|
| column | ss | split_mv 209.9 to 212.5; tacc_ns 2.672 to 2.679; t_qle_margin_ps 445.5 to 677.2; vneg_mv -135.7 to -135.4; vssa_read_mv 5.321 to 5.964; bits_ok 4 | footer_drop met (5.96375 mV) |
| column | ff_low | split_mv 204.3 to 225.5; tacc_ns 1.69 to 1.699; t_qle_margin_ps 392.7 to 578.4; vneg_mv -124.3 to -123.7; vssa_read_mv 7.256 to 7.966; bits_ok 4 | footer_drop met (7.96562 mV) |
| column | sf_hot | split_mv 195.2 to 206.2; tacc_ns 2.105 to 2.137; t_qle_margin_ps 443.9 to 646.6; vneg_mv -124 to -122; vssa_read_mv 5.794 to 6.481; bits_ok 4 | footer_drop met (6.48079 mV) |
| column | fs_cold | split_mv 267.5 to 291.7; tacc_ns 1.346 to 1.445; t_qle_margin_ps 325.7 to 486.8; vneg_mv -169.4 to -168.3; vssa_read_mv 9.052 to 9.642; bits_ok 4 | footer_drop met (9.64155 mV) |
| column | ff_cap_high | split_mv 243.7 to 273.1; tacc_ns 1.115 to 1.188; t_qle_margin_ps 326.9 to 480.2; vneg_mv -174.2 to -173.3; vssa_read_mv 10 to 10.6; bits_ok 4 | footer_drop missed (10.5994 mV) |
| column | ss_cap_low | split_mv 209.9 to 212.5; tacc_ns 2.673 to 2.679; t_qle_margin_ps 445.6 to 676; vneg_mv -119.4 to -119; vssa_read_mv 5.321 to 5.974; bits_ok 4 | footer_drop met (5.97418 mV) |
| control | ss | t_sae_ns 1.989; split_mv 215.9; split_back_mv -214.9; bl_swing_mv 233.6; bl_swing_back_mv 240.2; rbl_past_trip_mv 210.2; t_wl_after_sae_ps 23.86; t_sai_after_sae_ps 168.4; t_qle_ns 0.6964; t_so_after_qle_ps -159.3; t_wl_high_ns 1.588; t_wl_boost_ns 0.8849; bl_at_boost_mv 0.238; vneg_mv -139.5; t_cycle_ns 4.865; seq_ok 1; iso_ok 1; write_ok 1; reg_ok 1; q_ok 1 | none |
| control | ff_low | t_sae_ns 1.265; split_mv 205.1; split_back_mv -205.5; bl_swing_mv 238.9; bl_swing_back_mv 246.1; rbl_past_trip_mv 380; t_wl_after_sae_ps 13.9; t_sai_after_sae_ps 101.5; t_qle_ns 0.7244; t_so_after_qle_ps -105.6; t_wl_high_ns 1.318; t_wl_boost_ns 0.7001; bl_at_boost_mv -0.119; vneg_mv -129.1; t_cycle_ns 3.396; seq_ok 1; iso_ok 1; write_ok 1; reg_ok 1; q_ok 1 | none |
| control | sf_hot | t_sae_ns 1.573; split_mv 196.1; split_back_mv -196.5; bl_swing_mv 227.7; bl_swing_back_mv 235.5; rbl_past_trip_mv 390; t_wl_after_sae_ps 23.84; t_sai_after_sae_ps 126.3; t_qle_ns 0.8312; t_so_after_qle_ps -122.1; t_wl_high_ns 1.547; t_wl_boost_ns 0.8276; bl_at_boost_mv 0.1517; vneg_mv -127.9; t_cycle_ns 4.119; seq_ok 1; iso_ok 1; write_ok 1; reg_ok 1; q_ok 1 | none |
| control | fs_cold | t_sae_ns 1.01; split_mv 294.4; split_back_mv -292.7; bl_swing_mv 319.2; bl_swing_back_mv 327.8; rbl_past_trip_mv 375.1; t_wl_after_sae_ps 7.95; t_sai_after_sae_ps 84.39; t_qle_ns 0.4407; t_so_after_qle_ps -91.92; t_wl_high_ns 0.9131; t_wl_boost_ns 0.5013; bl_at_boost_mv -0.3628; vneg_mv -174.1; t_cycle_ns 2.584; seq_ok 1; iso_ok 1; write_ok 1; reg_ok 1; q_ok 1 | none |
| control | ff_cap_high | t_sae_ns 0.8955; split_mv 243.9; split_back_mv -245.2; bl_swing_mv 290.6; bl_swing_back_mv 299.8; rbl_past_trip_mv 496.2; t_wl_after_sae_ps 8.25; t_sai_after_sae_ps 70.98; t_qle_ns 0.5787; t_so_after_qle_ps -75.88; t_wl_high_ns 0.9985; t_wl_boost_ns 0.5217; bl_at_boost_mv -0.4881; vneg_mv -180.5; t_cycle_ns 2.483; seq_ok 1; iso_ok 1; write_ok 1; reg_ok 1; q_ok 1 | none |
| control | ss_cap_low | t_sae_ns 1.989; split_mv 216.1; split_back_mv -214.9; bl_swing_mv 233.4; bl_swing_back_mv 240.7; rbl_past_trip_mv 210.1; t_wl_after_sae_ps 23.87; t_sai_after_sae_ps 168.4; t_qle_ns 0.697; t_so_after_qle_ps -159.3; t_wl_high_ns 1.588; t_wl_boost_ns 0.8849; bl_at_boost_mv 0.2327; vneg_mv -122.6; t_cycle_ns 4.865; seq_ok 1; iso_ok 1; write_ok 1; reg_ok 1; q_ok 1 | none |
| decoder | ss | bits_ok 16; rwl_ok 16; t_wl_ps 365.3; t_rwl_skew_ps -156.4; iso_ok 1; wl_iso_max_mv 5.774 | none |
| decoder | ff_low | bits_ok 16; rwl_ok 16; t_wl_ps 253.1; t_rwl_skew_ps -113.5; iso_ok 1; wl_iso_max_mv 6.673 | none |
| decoder | sf_hot | bits_ok 16; rwl_ok 16; t_wl_ps 302.8; t_rwl_skew_ps -130.4; iso_ok 1; wl_iso_max_mv 6.28 | none |
| decoder | fs_cold | bits_ok 16; rwl_ok 16; t_wl_ps 199.3; t_rwl_skew_ps -85.54; iso_ok 1; wl_iso_max_mv 4.962 | none |
| decoder | ff_cap_high | bits_ok 16; rwl_ok 16; t_wl_ps 191; t_rwl_skew_ps -88.13; iso_ok 1; wl_iso_max_mv 7.243 | none |
| decoder | ss_cap_low | bits_ok 16; rwl_ok 16; t_wl_ps 365.3; t_rwl_skew_ps -156.4; iso_ok 1; wl_iso_max_mv 5.774 | none |
| header | ss | t_ramp_ns 11.6; droop_mv 68.74; r_on_ohm 11.46; ioff_na 0.05408; t_vssa_ns 1.433 | header_off_current met (0.0540811 nA); header_wake_ramp met (11.5994 ns) |
| header | ff_low | t_ramp_ns 6.728; droop_mv 71.93; r_on_ohm 11.99; ioff_na 181.7; t_vssa_ns 0.9727 | header_off_current met (181.69 nA); header_wake_ramp met (6.72786 ns) |
| header | sf_hot | t_ramp_ns 9.366; droop_mv 76.39; r_on_ohm 12.73; ioff_na 94.28; t_vssa_ns 1.191 | header_off_current met (94.2798 nA); header_wake_ramp met (9.36581 ns) |
| header | fs_cold | t_ramp_ns 5.522; droop_mv 50.43; r_on_ohm 8.405; ioff_na 0.2168; t_vssa_ns 0.7473 | header_off_current met (0.216832 nA); header_wake_ramp met (5.52168 ns) |
| header | ff_cap_high | t_ramp_ns 5.129; droop_mv 58.15; r_on_ohm 9.691; ioff_na 188.4; t_vssa_ns 0.661 | header_off_current met (188.441 nA); header_wake_ramp met (5.12891 ns) |
| header | ss_cap_low | t_ramp_ns 11.6; droop_mv 68.74; r_on_ohm 11.46; ioff_na 0.05408; t_vssa_ns 1.433 | header_off_current met (0.0540811 nA); header_wake_ramp met (11.5994 ns) |
| latch | ss | bits_ok 10; tq_ps 267.7 | none |
| latch | ff_low | bits_ok 10; tq_ps 170.6 | none |
| latch | sf_hot | bits_ok 10; tq_ps 208.2 | none |
| latch | fs_cold | bits_ok 10; tq_ps 138.1 | none |
| latch | ff_cap_high | bits_ok 10; tq_ps 121.7 | none |
| latch | ss_cap_low | bits_ok 10; tq_ps 267.7 | none |
| readstab | ss | rnm_mv 248.4 | none |
| readstab | ff_low | rnm_mv 188.1 | none |
| readstab | sf_hot | rnm_mv 230.8 | none |
| readstab | fs_cold | rnm_mv 245.9 | none |
| readstab | ff_cap_high | rnm_mv 201.8 | none |
| readstab | ss_cap_low | rnm_mv 248.4 | none |
| saoffset | ss | offset_mv -0.7812; sai_lag_ps 167.1 | none |
| saoffset | ff_low | offset_mv -0.7812; sai_lag_ps 100.8 | none |
| saoffset | sf_hot | offset_mv -0.7812; sai_lag_ps 125.4 | none |
| saoffset | fs_cold | offset_mv -0.7812; sai_lag_ps 83.63 | none |
| saoffset | ff_cap_high | offset_mv 0.7812; sai_lag_ps 70.39 | none |
| saoffset | ss_cap_low | offset_mv -0.7812; sai_lag_ps 167.1 | none |
| wmargin | ss | flip_level_mv 197.8; boosted_mv -128.8; flip_time_ps 389.9; flip_ok 1; wm_mv 326.6 | none |
| wmargin | ff_low | flip_level_mv 286.5; boosted_mv -119.9; flip_time_ps 195.7; flip_ok 1; wm_mv 406.4 | none |
| wmargin | sf_hot | flip_level_mv 214.4; boosted_mv -118.8; flip_time_ps 303.1; flip_ok 1; wm_mv 333.2 | none |
| wmargin | fs_cold | flip_level_mv 401.2; boosted_mv -162.7; flip_time_ps 113.7; flip_ok 1; wm_mv 563.9 | none |
| wmargin | ff_cap_high | flip_level_mv 424.5; boosted_mv -168.2; flip_time_ps 102.5; flip_ok 1; wm_mv 592.7 | none |
| wmargin | ss_cap_low | flip_level_mv 197.8; boosted_mv -113.3; flip_time_ps 389.9; flip_ok 1; wm_mv 311.1 | none |
| write | ss | vneg_mv -139.1 to -138.3; vpg_max_v 1.218 to 1.219; plate_fall_ps 40.29 to 40.29; flipped 1 | boost_level met (-138.327 mV); access_stress met (1.21907 V) |
| write | ff_low | vneg_mv -128 to -127.8; vpg_max_v 1.208 to 1.208; plate_fall_ps 28.95; flipped 1 | boost_level met (-127.805 mV); access_stress met (1.20802 V) |
| write | sf_hot | vneg_mv -127 to -126.6; vpg_max_v 1.207 to 1.207; plate_fall_ps 34.44 to 34.44; flipped 1 | boost_level met (-126.57 mV); access_stress met (1.207 V) |
| write | fs_cold | vneg_mv -172.9 to -172.8; vpg_max_v 1.493 to 1.493; plate_fall_ps 22.81 to 22.81; flipped 1 | boost_level met (-172.933 mV); access_stress met (1.49294 V) |
| write | ff_cap_high | vneg_mv -177 to -177; vpg_max_v 1.497 to 1.497; plate_fall_ps 22.71 to 22.71; flipped 1 | boost_level met (-177.047 mV); access_stress met (1.49705 V) |
| write | ss_cap_low | vneg_mv -122.5 to -121.8; vpg_max_v 1.202 to 1.203; plate_fall_ps 38.68 to 38.68; flipped 1 | boost_level met (-121.775 mV); access_stress met (1.20252 V) |
