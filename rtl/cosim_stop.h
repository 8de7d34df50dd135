// Stop and fatal handlers of the d_cosim build

// The vlnggen shim deletes its VerilatedContext as soon as setup returns, and
// the default handlers then wait forever on the freed mutex of that context,
// so a failed assertion hangs ngspice. These replace them (VL_USER_STOP_MAYBE
// and VL_USER_FATAL) and end ngspice with status 1. The header is included in
// every source of the build, so the definitions are weak.

#include <cstdio>
#include <cstdlib>

__attribute__((weak)) void vl_stop_maybe(const char* filename, int linenum, const char*, bool) {
    std::fprintf(stdout, "%%Error: %s:%d: Verilog $stop\n", filename, linenum);
    std::fflush(nullptr);
    std::_Exit(1);
}

__attribute__((weak)) void vl_fatal(const char* filename, int linenum, const char*, const char* msg) {
    std::fprintf(stdout, "%%Error: %s:%d: %s\n", filename, linenum, msg);
    std::fflush(nullptr);
    std::_Exit(1);
}
