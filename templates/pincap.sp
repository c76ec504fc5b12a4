* yowl pincap @CELL@ @SIMULATOR@
@MODELDIGEST@
.option scale=1e-6
.lib "@MODELS@" @SECTION@
.temp @TEMP@

* cell
@NETLIST@

* input levels and edge times, set again for every probe
@PARAMS@

* supplies
@SUPPLIES@

* inputs
@SOURCES@

* device under test, outputs open
XDUT @PORTS@ @CELL@

.control
set num_threads=1
* time spent reading the netlist and the models, for the cost report
rusage netloadtime
@POINTS@
.endc
.end
