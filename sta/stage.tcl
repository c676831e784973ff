# the job script written by adpole/sta.py sets the variables read here and then sources this file
set_cmd_units -time ns -capacitance pF -resistance ohm

read_liberty $liberty
read_verilog $verilog
link_design $top
set_input_transition $transition [get_ports in]
# dmp_ceff_elmore prints a failed driver solve only under this debug flag, and then times the arc
# into the whole net capacitance; the line it prints fails the run as a Warning or Error line does
sta::set_debug dcalc_error 1

proc report_pins {label calculator pins} {
    foreach pin $pins {
        # with_output_to_variable runs its body in a catch of its own scope, where $pin is unknown and the error is lost
        sta::redirect_string_begin
        report_arrival -digits 9 [get_pins $pin]
        set text [sta::redirect_string_end]
        puts "adpole arrival $label $calculator $pin [string trim $text]"
    }
}

# OpenSTA 3.1.0 crashes on an arrival asked for straight after set_delay_calculator, so the timing is found first
proc time_with {label calculators pins} {
    foreach calculator $calculators {
        set_delay_calculator $calculator
        # names the sample and calculator of any delay-calculation line that follows
        puts "adpole timing $label $calculator"
        # ccs_ceff names every arc it times with the output current vectors only under this flag, and hands
        # any other arc to dmp_ceff_elmore without a word, so the bench counts the named arcs
        if {$calculator == "ccs_ceff"} {
            sta::set_debug ccs_dcalc 1
        }
        sta::find_timing_cmd 1
        sta::set_debug ccs_dcalc 0
        report_pins $label $calculator $pins
    }
}

if {[info exists samples]} {
    foreach {name path} $samples {
        read_spef $path
        time_with $name $calculators $pins
    }
} else {
    foreach {name load} $loads {
        set_load $load [get_ports out]
        time_with $name $calculators $pins
    }
}
