#ifndef ASAKI_EKV_H
#define ASAKI_EKV_H

/* bulk-referenced EKV device in the n-channel frame; a p-channel device is
   mirrored about its bulk, so every voltage and the current change sign */
struct ekv {
    double vto;     /* pinch-off threshold with the source at the bulk, V */
    double n;       /* slope factor with the source at the bulk */
    double is;      /* specific current, A */
    double gamma;   /* body coefficient, on top of the slope factor */
    double phi;     /* surface potential of the body effect, V */
    double nb;      /* change of n per volt of source above bulk */
    double nd;      /* change of n per volt of drain above source */
    double eta;     /* drain-induced barrier lowering, V/V */
    double vdibl;   /* drain voltage at which barrier lowering saturates, V */
    double theta;   /* moderate-inversion factor */
    double theta2;  /* second-order moderate-inversion factor */
    double kappa;   /* saturation factor on the charge difference */
    double lambda;  /* channel-length modulation, 1/V */
    double sharp;   /* sharpness of the weak to strong inversion transition */
    double ut;      /* thermal voltage, V */
};

#define EKV_PARAMETERS 14

extern const char *const ekv_names[EKV_PARAMETERS];

double ekv_thermal(double celsius);
double ekv_current(const struct ekv *model, double vg, double vd, double vs);
double ekv_get(const struct ekv *model, int index);
void ekv_set(struct ekv *model, int index, double value);
void ekv_to_vector(const struct ekv *model, double *x);
void ekv_from_vector(const double *x, double ut, struct ekv *model);

#endif
