#ifndef ASAKI_FIT_H
#define ASAKI_FIT_H

#include "ekv.h"

/* a point of positive weight enters the minimax passes, below the floor too */
struct point {
    double vg, vd, vs, i, weight;
};

struct fit_report {
    int used;        /* points above the floor */
    int iterations;
    int converged;
    int weighted;    /* points of positive weight */
    double rms;      /* of ln(model / simulated) over the points above the floor */
    double worst;    /* largest weighted relative error */
    double plain_rms; /* rms of the least-squares fit before the minimax passes */
};

/* MODEL gets the fit after the minimax passes and PLAIN, unless null, the
   least-squares fit before them */
int ekv_fit(const struct point *points, int count, double ut, double floor,
            struct ekv *model, struct ekv *plain, struct fit_report *report);

int ekv_refit(const struct point *points, int count, double ut, double floor,
              const int *moving, struct ekv *model, struct ekv *plain, struct fit_report *report);

#endif
