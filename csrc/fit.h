#ifndef ASAKI_FIT_H
#define ASAKI_FIT_H

#include "ekv.h"

struct point {
    double vg, vd, vs, i;
};

struct fit_report {
    int used;        /* points above the floor */
    int iterations;
    int converged;
    double rms;      /* of ln(model / simulated) */
};

int ekv_fit(const struct point *points, int count, double ut, double floor,
            struct ekv *model, struct fit_report *report);

int ekv_refit(const struct point *points, int count, double ut, double floor,
              const int *moving, struct ekv *model, struct fit_report *report);

#endif
