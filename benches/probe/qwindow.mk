# PROBES OF THE Q WINDOW
# Run outside CI; each prints its table and leaves its decks in build/probe.
.PHONY: probe-qwindow probe-gyrator probe-cmloop probe-current

probe-qwindow: netlist
	tclsh benches/probe/qwindow_table.tcl

probe-gyrator: netlist
	tclsh benches/probe/gyrator_table.tcl

probe-cmloop: netlist
	tclsh benches/probe/cmloop_table.tcl

probe-current: netlist
	tclsh benches/probe/current.tcl
