* yowl bisect @CELL@ @GROUP@ @STATE@ @SIMULATOR@
@MODELDIGEST@
.option scale=1e-6
.lib "@MODELS@" @SECTION@
.temp @TEMP@

* cell
@NETLIST@

* supplies
@SUPPLIES@

* inputs: the precondition; the control block alters them for the probes
@SOURCES@

* device under test and load
XDUT @PORTS@ @CELL@
@LOADS@

* initial conditions of the probes, set from the snapshot
@INITIAL@

.control
set num_threads=1
* time spent reading the netlist and the models, for the cost report
rusage netloadtime
@POINTS@
.endc
.end
