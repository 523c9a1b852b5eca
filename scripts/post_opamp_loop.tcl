source [file join [file dirname [info script]] measure.tcl]

set record [measure::read_record [file join $env(SIGNOFF_DIR) opamp_loop.dat]]

# OPERATING POINT
# Its distance from the hold levels is a figure with a row of its own
# (loop_op_point), so an AC point off the hold levels fails CI, while a hold
# loop that has not settled by the read still shows its margin at the
# equilibrium that its held charge sets.
measure::operating_point_error $record

# LOOP GAINS
lassign [measure::loop_margin $record tdm_re tdm_im] diff_ugf diff_pm
lassign [measure::loop_margin $record tcm_re tcm_im] cm_ugf cm_pm
set gain_db [measure::magnitude_db $record gain_re gain_im 1e3]

measure::figure diff_ugf_mhz [expr {$diff_ugf / 1e6}]
measure::figure diff_pm_deg $diff_pm
measure::figure dc_gain_db $gain_db
measure::figure cm_ugf_mhz [expr {$cm_ugf / 1e6}]
measure::figure cm_pm_deg $cm_pm
