// Main of the Verilator logic bench tb_letherm_ctrl (make logic_tb): runs the
// timed SystemVerilog bench to its $finish, then prints "failures = <n>" as
// its last line and exits non-zero on any failure (or a bench that never
// reported, which is counted as one).
#include <cstdio>
#include <memory>

#include "Vtb_letherm_ctrl.h"
#include "verilated.h"

static int reported = -1;  // failures that the bench reported; -1: none yet

// Called by the bench (DPI) once all harnesses are done; -1 is a time-out.
extern "C" void tb_report(int failures) { reported = failures; }

int main(int argc, char** argv) {
  const std::unique_ptr<VerilatedContext> context{new VerilatedContext};
  context->commandArgs(argc, argv);
  const std::unique_ptr<Vtb_letherm_ctrl> top{new Vtb_letherm_ctrl{context.get()}};
  while (!context->gotFinish()) {
    top->eval();
    if (!top->eventsPending()) break;
    context->time(top->nextTimeSlot());
  }
  top->final();
  int failures = reported;
  if (reported < 0) {
    std::printf("FAIL the bench ended without its report (%s)\n",
                reported == -1 && !context->gotFinish() ? "no events left" : "time-out");
    failures = 1;
  }
  std::printf("failures = %d\n", failures);
  return failures == 0 ? 0 : 1;
}
