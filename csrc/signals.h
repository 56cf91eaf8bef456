#ifndef SIGNALS_H
#define SIGNALS_H

#include <tcl.h>

void signals_init(Tcl_Interp *interp);

#endif
