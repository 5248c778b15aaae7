// CPU time of this process and of the simulations it has waited for
#pragma once

namespace jaspra {

double own_cpu_seconds();    // user and system time of this process
double child_cpu_seconds();  // the same, summed over every child that has been waited for

}  // namespace jaspra
