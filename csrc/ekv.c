#include <math.h>
#include <stddef.h>
#include "ekv.h"

const char *const ekv_names[EKV_PARAMETERS] = {
    "vto", "n", "is", "gamma", "phi", "nb", "nd",
    "eta", "vdibl", "theta", "theta2", "kappa", "lambda", "sharp"
};

static const size_t offsets[EKV_PARAMETERS] = {
    offsetof(struct ekv, vto), offsetof(struct ekv, n), offsetof(struct ekv, is),
    offsetof(struct ekv, gamma), offsetof(struct ekv, phi), offsetof(struct ekv, nb),
    offsetof(struct ekv, nd), offsetof(struct ekv, eta), offsetof(struct ekv, vdibl),
    offsetof(struct ekv, theta), offsetof(struct ekv, theta2), offsetof(struct ekv, kappa),
    offsetof(struct ekv, lambda), offsetof(struct ekv, sharp)
};

/* fitted in logarithm, so that they stay positive */
static const int logarithmic[EKV_PARAMETERS] = {0, 0, 1, 0, 1, 0, 0, 0, 1, 0, 0, 0, 0, 1};

double ekv_thermal(double celsius)
{
    return 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19;
}

static double softplus(double x)
{
    return x > 30.0 ? x + log1p(exp(-x)) : log1p(exp(x));
}

/* current from drain to source in A, every voltage taken from the bulk.
   The device is symmetric: with the drain below the source the terminals
   swap and the current changes sign. */
double ekv_current(const struct ekv *model, double vg, double vd, double vs)
{
    if (vd < vs)
        return -ekv_current(model, vg, vs, vd);

    double vds = vd - vs;
    double root = sqrt(model->phi / (model->phi + vs));
    double body = 2.0 * model->phi * (1.0 / root - 1.0);
    double n = 1.0 + (model->n - 1.0) * root + model->nb * vs + model->nd * vds;
    double dibl = model->vdibl * (1.0 - exp(-vds / model->vdibl));
    double vp = (vg - model->vto - model->gamma * body + model->eta * dibl) / n;

    double scale = model->sharp / (2.0 * model->ut);
    double forward = softplus(scale * (vp - vs)) / model->sharp;
    double reverse = softplus(scale * (vp - vd)) / model->sharp;
    double average = 0.5 * (forward + reverse);

    /* exponential factors keep their sign for any fitted coefficient, where a
       mobility denominator fits a negative theta and turns singular */
    return model->is * (forward * forward - reverse * reverse)
        * exp(-(model->theta + model->theta2 * average) * average
              - model->kappa * (forward - reverse))
        * (1.0 + model->lambda * vds);
}

double ekv_get(const struct ekv *model, int index)
{
    return *(const double *)((const char *)model + offsets[index]);
}

void ekv_set(struct ekv *model, int index, double value)
{
    *(double *)((char *)model + offsets[index]) = value;
}

void ekv_to_vector(const struct ekv *model, double *x)
{
    for (int j = 0; j < EKV_PARAMETERS; j++) {
        double value = ekv_get(model, j);
        x[j] = logarithmic[j] ? log(value) : value;
    }
}

void ekv_from_vector(const double *x, double ut, struct ekv *model)
{
    /* a flat direction of the fit can run a logarithm off; held so that the value stays positive */
    for (int j = 0; j < EKV_PARAMETERS; j++)
        ekv_set(model, j, logarithmic[j] ? exp(fmin(fmax(x[j], -30.0), 30.0)) : x[j]);
    model->ut = ut;
}
