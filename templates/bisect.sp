* yowl bisect @CELL@ @GROUP@ @STATE@ @SIMULATOR@
@MODELDIGEST@
.option scale=1e-6
.lib "@MODELS@" @SECTION@
.temp @TEMP@

* cell
@NETLIST@

* supplies
@SUPPLIES@

* inputs; the pins of the probed pair are altered from control vectors before every probe
@SOURCES@

* device under test and load
XDUT @PORTS@ @CELL@
@LOADS@

.control
set num_threads=1
* time spent reading the netlist and the models, for the cost report
rusage netloadtime
@POINTS@
.endc
.end
