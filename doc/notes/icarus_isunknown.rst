Icarus $isunknown in an if condition
====================================

The first run of the controller testbench counted unknown outputs on cycles
where every output was known. Icarus 13 takes the branch of an ``if`` on
``$isunknown`` of a concatenation even when the function returns 0. The same
call on a single vector and the returned value itself are correct.

The testbench now builds one output vector and tests it with the reduction XOR
idiom (``^outputs === 1'bx``), which also catches Z.
