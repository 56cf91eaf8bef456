#ifndef ASAKI_CELL_H
#define ASAKI_CELL_H

#include "ekv.h"

/* side 0 drives q from bl, side 1 drives qb from blb */
enum { PD0, PD1, PG0, PG1, PU0, PU1, CELL_DEVICES };

struct cell {
    struct ekv device[CELL_DEVICES];
    double vdd;
    int points;      /* of each transfer curve, from 0 to vdd */
};

struct lobes {
    double low;      /* square of the lobe with q low, V; negative when that state is lost */
    double high;
    int crossings;
};

struct margins {
    double hold, read, trip, wsnm;     /* V */
    double leakage, read_current;      /* A */
    struct lobes hold_lobes, read_lobes;
    double trip_side[2], wsnm_side[2];
    double read_side[2];
    int written[2];                    /* 1 written, 0 where a bit line at 0 V cannot flip that side,
                                          -1 where the walk finds no holding bit line (no trip, trip_side 0) */
};

enum { BUTTERFLY_OK, BUTTERFLY_NO_MEMORY, BUTTERFLY_NO_OVERLAP, BUTTERFLY_ON_EACH_OTHER, BUTTERFLY_NO_SIDE };

#define NODE_TOLERANCE 50e-6

double cell_node(const struct cell *cell, int side, double input, double wl, double bl,
                 double low, double high, double tolerance);
void cell_curve(const struct cell *cell, int side, double wl, double bl, double *output);
int cell_butterfly(const double *a, int a_count, const double *b, int b_count,
                   struct lobes *result);
double cell_trip(const struct cell *cell, int side, int *written);
int cell_margins(const struct cell *cell, struct margins *margins);

#endif
