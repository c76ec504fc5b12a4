* yowl leakage @CELL@ @STATE@ @PASS@ @SIMULATOR@
@MODELDIGEST@
.option scale=1e-6 @OPTIONS@
.lib "@MODELS@" @SECTION@
.temp @TEMP@

* cell
@NETLIST@

* supplies
@SUPPLIES@

* inputs: the write sequence of the state, or its levels held
@SOURCES@

* device under test, outputs open
XDUT @PORTS@ @CELL@
@NODESETS@

.control
set num_threads=1
* time spent reading the netlist and the models, for the cost report
rusage netloadtime
@ANALYSIS@
.endc
.end
