Verilator's note under each model error
=======================================

With ``+verilator+error+limit`` raised, Verilator prints a line of its own under the first
``$error`` of the model ("-Info: ... Verilog $stop, ignored due to +verilator+error+limit"). The
firmware bench's reader took it as an unreadable line and failed the whole tt set, although the
run had reached its end. The reader now passes over exactly this note, while the ``%Error`` line
above it still counts as a failure.
