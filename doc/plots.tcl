# datasheet plots from the spec folder of a sign-off run, drawn by gnuplot:
#   tclsh doc/plots.tcl build/signoff/germ/spec doc/img
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. meas modelfit.tcl]
source [file join [file dirname [file normalize [info script]]] runlogs.tcl]

lassign $argv spec images
if {$spec eq "" || $images eq ""} {
    puts stderr "usage: tclsh doc/plots.tcl SPEC_FOLDER IMAGE_FOLDER"
    exit 2
}
set corners {tt slow_cold slow_hot slow_hot_fast_passives fast_cold}
set work [file join [file dirname $spec] plots]
file mkdir $work $images

proc figure {folder name} {
    set values [runlogs::figures $folder]
    if {![dict exists $values $name]} {
        error "no $name in the logs of $folder"
    }
    dict get $values $name
}

proc writeData {path rows} {
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
}

proc gnuplot {script} {
    exec gnuplot << $script
}

set style "set terminal pngcairo size 640,400 font 'sans,10' noenhanced\nset grid\nset key outside right"

# gain against code, transistors in sweep mode and the model
set rows {}
for {set code 0} {$code < 16} {incr code} {
    set row $code
    foreach corner $corners {
        set folder [file join $spec sweep $corner]
        lappend row [figure $folder cg${code}_db] [figure $folder model${code}_db]
    }
    lappend rows [join $row " "]
}
writeData [file join $work gain_code.dat] $rows
set plots {}
set column 2
foreach corner $corners colour {black blue red orange dark-green} {
    lappend plots "'$work/gain_code.dat' using 1:$column with linespoints lc rgb '$colour' pt 7 ps 0.6 title '$corner'"
    lappend plots "'' using 1:[expr {$column + 1}] with lines lc rgb '$colour' dt 2 notitle"
    incr column 2
}
gnuplot "$style
set output '[file join $images gain_code.png]'
set xlabel 'gain code'
set ylabel 'conversion gain (dB)'
set xrange \[-0.5:15.5\]
set xtics 0,1,15
set title 'Conversion gain by code in sweep mode (transistors, dashed: model)'
plot [join $plots ", \\\n    "]"

# IF spectrum at code 15, last nanosecond of the conversion run at tt
set wave [iftone::readwave [file join $spec conv tt conv_if.txt]]
set rows {}
for {set harmonic 1} {$harmonic <= 200} {incr harmonic} {
    set amplitude [iftone::amplitude $wave [expr {$harmonic * 1e9}] 1e-9]
    if {$amplitude > 0} {
        lappend rows "$harmonic [iftone::dbm $amplitude]"
    }
}
writeData [file join $work if_spectrum.dat] $rows
gnuplot "$style
set output '[file join $images if_spectrum.png]'
set xlabel 'frequency (GHz)'
set ylabel 'power into 100 ohm (dBm)'
set yrange \[-140:0\]
set key off
set title 'IF output at code 15, RF -30 dBm at 94 GHz, LO 0 dBm at 93 GHz, tt (transistors)'
plot '[file join $work if_spectrum.dat]' using 1:(-140):(0):(\$2 + 140) with vectors nohead lc rgb 'black'"

# gain against input power at tt: the model's cubic and the transistor runs
set model [file join $spec model tt]
set intercept [figure $model gm_iip3_dbm]
set rows {}
for {set power -40.0} {$power <= $intercept - 6.02} {set power [expr {$power + 0.25}]} {
    set ratio [expr {10 ** (($power - $intercept) / 10.0)}]
    set compression [expr {20.0 * log10(1.0 - $ratio)}]
    lappend rows "$power [expr {[figure $model gain0_db] + $compression}] [expr {[figure $model gain15_db] + $compression}]"
}
writeData [file join $work gain_input_model.dat] $rows
set large [iftone::readwave [file join $spec large tt large_c0_14.txt]]
set points [list \
    "-30 [iftone::gain [file join $spec large tt large_c0_30.txt] 1e9 -30] code0" \
    "-14 [expr {[iftone::dbm [iftone::amplitude $large 1e9 1e-9]] + 14}] code0" \
    "-30 [iftone::gain [file join $spec conv tt conv_if.txt] 1e9 -30] code15" \
    "-14 [expr {[iftone::dbm [lindex [modelfit::windows $large 1e9 3e-9 0 1 1e-9] 0]] + 14}] code15"]
writeData [file join $work gain_input_points.dat] $points
gnuplot "$style
set output '[file join $images gain_input.png]'
set xlabel 'available RF power (dBm)'
set ylabel 'conversion gain (dB)'
set title 'Gain against input power at tt (lines: model, points: transistors)'
plot '[file join $work gain_input_model.dat]' using 1:3 with lines lc rgb 'blue' title 'code 15, model', \\
    '' using 1:2 with lines lc rgb 'red' title 'code 0, model', \\
    '[file join $work gain_input_points.dat]' using 1:(strcol(3) eq 'code15' ? \$2 : 1/0) with points pt 7 lc rgb 'blue' title 'code 15', \\
    '' using 1:(strcol(3) eq 'code0' ? \$2 : 1/0) with points pt 7 lc rgb 'red' title 'code 0'"

# detector output at the test pin, LO 0 dBm then -6 dBm from 6 ns
set plots {}
foreach corner $corners colour {black blue red orange dark-green} {
    set path [file join $spec det $corner det_test.txt]
    set rows {}
    set channel [open $path]
    gets $channel
    set index 0
    while {[gets $channel line] >= 0} {
        if {[incr index] % 20 == 0} {
            lassign $line time value
            lappend rows "[expr {$time * 1e9}] [expr {$value * 1e3}]"
        }
    }
    close $channel
    writeData [file join $work det_$corner.dat] $rows
    lappend plots "'[file join $work det_$corner.dat]' using 1:2 with lines lc rgb '$colour' title '$corner'"
}
gnuplot "$style
set output '[file join $images detector.png]'
set xlabel 'time (ns)'
set ylabel 'TEST (mV)'
set title 'LO detector at TEST, LO 0 dBm falling to -6 dBm at 6 ns (transistors)'
plot [join $plots ", \\\n    "]"
