# A stand-in for an interactive ngspice, for tests/bench.test: it echoes what `echo`
# asks for, and answers the made-up commands below with lines that ngspice prints.
fconfigure stdout -buffering line
while {[gets stdin line] >= 0} {
    switch -glob -- $line {
        "echo *" {puts [string range $line 5 end]}
        "op recovered" {
            puts "Warning: singular matrix:  check nodes a.b and a.c"
            puts ""
            puts "Note: Starting dynamic gmin stepping"
            puts "Note: Dynamic gmin stepping completed"
        }
        "op singular" {puts "Warning: singular matrix:  check nodes a.b and a.c"}
        "op error" {puts "Error: no such vector x"}
        quit {exit 0}
        default {puts "ngspice 1 -> $line"}
    }
}
