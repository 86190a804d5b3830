create_clock -name ref -period 20.0 [get_ports ref]

# fb at its fastest, before lock (the fastest band at ff_cold over 8)
create_clock -name fb -period 6.667 [get_ports fb]

set_clock_uncertainty 0.1 [all_clocks]

# Every crossing between the two clocks is a synchroniser, a Gray count, or a setting that
# changes only while the outputs are on bypass, so the clocks are timed apart.
set_clock_groups -asynchronous -group ref -group fb

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# pe is registered on ref by the pfd
set_input_delay -clock ref -max 2.0 [get_ports pe]
set_input_delay -clock ref -min 0.1 [get_ports pe]

# dn rises 158 ps or more after fb at ff_cold (pfd bench waves), and the park flop must take the
# level from before that rise, so the min delay sets hold. In lock dn falls within 5.5 ns of fb
# (two oscillator periods of fractional phase error at 0.40 GHz and the reset). Out of lock the
# flop's input is held low.
set_input_delay -clock fb -max 5.5 [get_ports dn]
set_input_delay -clock fb -min 0.15 [get_ports dn]

# These inputs are asynchronous. rst_n reaches only the reset pins of the reset synchronisers,
# ack and the cfg inputs only the first stage of a synchroniser, and cfg_icp only the icp pins.
set asynchronous [get_ports {rst_n ack cfg_wr cfg_mode[*] cfg_nint[*] cfg_frac[*] cfg_icp[*]}]
set_input_delay -clock ref 0.0 $asynchronous
set_false_path -from $asynchronous

set reference_outputs [get_ports {band[*] hold preset win sel en st lock cal_fail cfg_err}]
set_output_delay -clock ref -max 2.0 $reference_outputs
set_output_delay -clock ref -min 0.0 $reference_outputs

# The divider samples p 3.2 input periods after fb rises, 2.67 ns at the fastest band.
set_output_delay -clock fb -max 4.0 [get_ports {p[*]}]
set_output_delay -clock fb -min 0.0 [get_ports {p[*]}]

# lor is registered on fb's falling edge
set_output_delay -clock fb -clock_fall -max 2.0 [get_ports lor]
set_output_delay -clock fb -clock_fall -min 0.0 [get_ports lor]

set_output_delay -clock ref 0.0 [get_ports {icp[*]}]
