* model: verilog-a macros over temperature, each with its own card and code
* a template: the model and yield benches fill the fields in braces and run it in its own folder
Vdd vdd 0 {vdd}
{cards}
{instances}

.control
pre_osdi {osdi}
set num_threads=1
set filetype=ascii
dc temp {first} {stop} {step}
write model.raw
.endc
.end
