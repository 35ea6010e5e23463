# Path resistance cases

# Each good case gives the resistance from the port to every emitter alone
# (paths, by device), the pick of least and greatest, and the resistance to all
# emitters tied, each worked out by hand. Each bad case gives a piece of the
# error that it must raise.

[[good]]
file = "series.spice"
port = "E1"
about = "10 + 20 ohm in series is 30 ohm"
paths = { X1 = 30.0 }
least = "X1"
greatest = "X1"
tied = 30.0

[[good]]
file = "parallel.spice"
port = "E1"
about = "two 30 ohm in parallel is 15 ohm"
paths = { X1 = 15.0 }
least = "X1"
greatest = "X1"
tied = 15.0

[[good]]
file = "bridge.spice"
port = "E1"
about = "bridge of 10, 20 / 20, 10 with 10 across is 14 ohm (15 ohm without the 10 across)"
paths = { X1 = 14.0 }
least = "X1"
greatest = "X1"
tied = 14.0

[[good]]
file = "shared.spice"
port = "E2"
about = "5 ohm shared, then 10 and 40 ohm: 15 and 45 ohm alone, 5 + 10 || 40 = 13 ohm tied"
paths = { X1 = 15.0, X2 = 45.0 }
least = "X1"
greatest = "X2"
tied = 13.0

[[good]]
file = "shared_swapped.spice"
port = "E2"
about = "the same with the 10 and 40 ohm swapped between the devices"
paths = { X1 = 45.0, X2 = 15.0 }
least = "X2"
greatest = "X1"
tied = 13.0

[[good]]
file = "shared.spice"
port = "E1"
about = "the other port of the same cell sees only its own 7 ohm"
paths = { X3 = 7.0 }
least = "X3"
greatest = "X3"
tied = 7.0

[[good]]
file = "joined.spice"
port = "E2"
about = "10 ohm to each emitter and 20 ohm between them: 10 || 30 = 7.5 ohm alone, 10 || 10 = 5 ohm tied, X1 named as it comes first"
paths = { X1 = 7.5, X2 = 7.5 }
least = "X1"
greatest = "X1"
tied = 5.0

[[good]]
file = "same_node.spice"
port = "E2"
about = "an emitter on the port node itself is 0 ohm, and so is the tie"
paths = { X1 = 0.0, X2 = 10.0 }
least = "X1"
greatest = "X2"
tied = 0.0

[[good]]
file = "lumped.spice"
port = "E2"
about = "both emitters on the port node and no resistor at all, 0 ohm"
paths = { X1 = 0.0, X2 = 0.0 }
least = "X1"
greatest = "X1"
tied = 0.0

[[good]]
file = "style.spice"
port = "E1"
about = "1k + 0.5K across a continuation line, a capacitor and an nfet left out, 1500 ohm"
paths = { X1 = 1500.0 }
least = "X1"
greatest = "X1"
tied = 1500.0

[[good]]
file = "value_tiny.spice"
port = "E1"
about = "a resistor of 1m, just above zero, is 0.001 ohm"
paths = { X1 = 0.001 }
least = "X1"
greatest = "X1"
tied = 0.001

[[good]]
file = "two_cells.spice"
cell = "second"
port = "E1"
about = "the named one of two cells"
paths = { X1 = 25.0 }
least = "X1"
greatest = "X1"
tied = 25.0

[[bad]]
file = "open.spice"
port = "E1"
about = "an emitter of the port's net that its resistors do not reach"
says = "emitter E1__t2 of X2 is not reached by the port's resistors (open path)"

[[bad]]
file = "series.spice"
port = "C"
about = "a port whose net reaches no emitter"
says = "port C reaches no emitter"

[[bad]]
file = "series.spice"
port = "E9"
about = "a port that the cell does not have"
says = "no port E9; its ports are E1 B C"

[[bad]]
file = "value_zero.spice"
port = "E1"
about = "a resistor of 0 ohm"
says = "resistor R1 has value 0, not above zero"

[[bad]]
file = "value_negative.spice"
port = "E1"
about = "a resistor of -10 ohm"
says = "resistor R1 has value -10, not above zero"

[[bad]]
file = "value_text.spice"
port = "E1"
about = "a resistor value that is a word"
says = "value 'ten' is not a number"

[[bad]]
file = "resistor_short.spice"
port = "E1"
about = "a resistor line without its value"
says = "resistor line is not 'Rname node node value'"

[[bad]]
file = "resistor_parameter.spice"
port = "E1"
about = "a resistor line with a multiplier"
says = "resistor line is not 'Rname node node value'"

[[bad]]
file = "device_two_nodes.spice"
port = "E1"
about = "a PNP line with two nodes"
says = "X device X1 has 2 nodes, not 3 or 4"

[[bad]]
file = "device_no_nodes.spice"
port = "E1"
about = "a device line with a model and no nodes"
says = "device line has no model or no nodes"

[[bad]]
file = "unknown_element.spice"
port = "E1"
about = "an inductor line"
says = "element L1 is of a kind that is not read"

[[bad]]
file = "duplicate.spice"
port = "E1"
about = "two resistors of the same name"
says = "element R1 appears twice"

[[bad]]
file = "no_subckt.spice"
port = "E1"
about = "elements with no .subckt around them"
says = "element R1 outside any .subckt"

[[bad]]
file = "empty.spice"
port = "E1"
about = "a netlist of comments only"
says = "no .subckt"

[[bad]]
file = "no_ends.spice"
port = "E1"
about = "a netlist cut short before its .ends"
says = ".subckt no_ends has no .ends"

[[bad]]
file = "two_cells.spice"
port = "E1"
about = "two cells and none named"
says = "2 subcircuits; name one of first, second"

[[bad]]
file = "two_cells.spice"
cell = "third"
port = "E1"
about = "a named cell that is not there"
says = "no .subckt third"

[[bad]]
file = "not_there.spice"
port = "E1"
about = "a netlist file that does not exist"
says = "cannot read netlist"
