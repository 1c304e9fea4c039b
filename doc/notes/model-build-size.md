# model: the Verilator build ran out of memory in CI

In the sign-off runs on commits 445b924 and a7ac72a every lane failed at its Verilator build of
the model. Six builds ran over their time-out and one was stopped by the kernel's out-of-memory
killer, with fourteen compiles of about 1.8 GB each running beside the ngspice runs.

Cause: Verilator inlines every SystemVerilog function at each call. param() called the whole
parameter-file parser (params_load, split, is_real), so each of the model's calls of param()
carried its own copy of the parser. One build of model_tb made 162 C++ files and took 507 CPU s
and 2.85 GB of peak memory on an idle machine.

Fix: the parser is a class of static methods in rn_pkg (params_file), which Verilator compiles
once, and param() is a one-line call to it. The build now makes 29 files and takes 62 CPU s and
0.30 GB. The train mode at tt printed the same figures, line for line, from both builds with
the same parameter file. The model and lane benches also share one build of the same sources
(bench/memo.py), so a sign-off run builds model_tb once.
