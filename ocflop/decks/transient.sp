* ocflop: $title
$models
.include $netlist
.temp $temp
.option $options
.param vdd=$vdd
$params
$sources
$instance
$loads
.control
set num_threads=1
$state
$points
echo "OCFLOP_DONE"
quit
.endc
.end
