// The modes that need the Verilated logic, in a build without it: each one fails.
#include "modes.hpp"

namespace unaroll {

void run_train(const Fits&, Options&, Figures&) { fail("this build has no Verilated logic (UNAROLL_LOGIC=OFF)"); }
void run_sweep(const Fits&, Options&, Figures&) { fail("this build has no Verilated logic (UNAROLL_LOGIC=OFF)"); }
void run_bench(const Fits&, Options&, Figures&) { fail("this build has no Verilated logic (UNAROLL_LOGIC=OFF)"); }

}  // namespace unaroll
