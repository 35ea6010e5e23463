* {{ cell }} unit and string resistance at a small drive
.lib {{ model_lib }} tt
.include {{ netlist }}

* one unit alone: its lower end driven, every other port grounded
VUNIT unit_top 0 DC {{ drive }}
Xunit {{ unit_ports | join(' ') }} {{ cell }}

* one string alone: its ends driven and grounded, its taps open, the other strings grounded
VSTRING string_top 0 DC {{ drive }}
Xstring {{ string_ports | join(' ') }} {{ cell }}

.control
set num_threads=1
set numdgt=10
op
let unit_ohm = {{ drive }}/(-i(vunit))
let string_ohm = {{ drive }}/(-i(vstring))
print unit_ohm
print string_ohm
.endc

.end
