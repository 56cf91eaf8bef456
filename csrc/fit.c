#include <math.h>
#include <stdlib.h>
#include <string.h>
#include "fit.h"

#define P EKV_PARAMETERS
#define ITERATIONS 400

/* power 0 gives the ln error of each point, for least squares; a power p gives
   (weight x relative error / scale)^(p/2), whose sum of squares leans towards the
   largest weighted error as p grows */
struct problem {
    const struct point *points;
    int count;
    double ut;
    int power;
    double scale;
};

/* the fit stays inside these bounds of the fitted vector, because a flat valley
   otherwise carries it to huge values that cancel inside the swept range and
   misbehave just outside it */
static const double lower[P] = {-1.0, 0.5, -32.2, -5.0, -3.0, -5.0, -5.0,
                                -5.0, -5.3, -10.0, -10.0, -10.0, -5.0, -1.6};
static const double upper[P] = {2.0, 5.0, -4.6, 5.0, 1.6, 5.0, 5.0,
                                5.0, 7.0, 10.0, 10.0, 10.0, 20.0, 1.6};

static double cost(const struct problem *problem, const double *x, double *residual)
{
    struct ekv model;
    double sum = 0.0;

    for (int j = 0; j < P; j++)
        if (!(x[j] >= lower[j] && x[j] <= upper[j]))
            return INFINITY;
    ekv_from_vector(x, problem->ut, &model);
    for (int k = 0; k < problem->count; k++) {
        const struct point *p = &problem->points[k];
        double current = ekv_current(&model, p->vg, p->vd, p->vs);
        if (!(current > 0.0) || !isfinite(current))
            return INFINITY;
        double r = problem->power == 0 ? log(current / p->i)
            : pow(p->weight * fabs(current / p->i - 1.0) / problem->scale, 0.5 * problem->power);
        if (residual)
            residual[k] = r;
        sum += r * r;
    }
    return sum;
}

static int solve(double a[P][P], double *b, double *x)
{
    for (int c = 0; c < P; c++) {
        int pivot = c;
        for (int r = c + 1; r < P; r++)
            if (fabs(a[r][c]) > fabs(a[pivot][c]))
                pivot = r;
        if (!(fabs(a[pivot][c]) > 0.0))
            return -1;
        if (pivot != c) {
            for (int k = 0; k < P; k++) {
                double t = a[c][k];
                a[c][k] = a[pivot][k];
                a[pivot][k] = t;
            }
            double t = b[c];
            b[c] = b[pivot];
            b[pivot] = t;
        }
        for (int r = c + 1; r < P; r++) {
            double f = a[r][c] / a[c][c];
            for (int k = c; k < P; k++)
                a[r][k] -= f * a[c][k];
            b[r] -= f * b[c];
        }
    }
    for (int r = P - 1; r >= 0; r--) {
        double s = b[r];
        for (int k = r + 1; k < P; k++)
            s -= a[r][k] * x[k];
        x[r] = s / a[r][r];
    }
    return 0;
}

/* threshold and slope factor from a grid, the specific current in closed form,
   so that a sample's fit depends on its own points alone */
static void start(const struct problem *problem, double sharp, double *x)
{
    static const double slopes[] = {1.0, 1.15, 1.3, 1.5, 1.75, 2.0, 2.5};
    double best = INFINITY;
    double trial[P];
    struct ekv model;

    memset(&model, 0, sizeof model);
    model.is = 1.0;
    model.phi = 0.8;
    model.vdibl = 10.0;
    model.sharp = sharp;
    model.ut = problem->ut;
    for (size_t s = 0; s < sizeof slopes / sizeof slopes[0]; s++) {
        for (int v = 0; v <= 75; v++) {
            model.vto = -0.5 + 0.02 * v;
            model.n = slopes[s];
            /* every eighth point is enough to place the start */
            double mean = 0.0, square = 0.0;
            int valid = 1, count = 0;
            for (int k = 0; k < problem->count && valid; k += 8) {
                const struct point *p = &problem->points[k];
                double shape = ekv_current(&model, p->vg, p->vd, p->vs);
                if (shape > 0.0) {
                    double r = log(p->i / shape);
                    mean += r;
                    square += r * r;
                    count++;
                } else
                    valid = 0;
            }
            if (!valid || count == 0)
                continue;
            ekv_to_vector(&model, trial);
            mean /= count;
            trial[2] += mean;
            double c = square / count - mean * mean;
            if (!(trial[2] >= lower[2] && trial[2] <= upper[2]))
                continue;
            if (c < best) {
                best = c;
                memcpy(x, trial, sizeof trial);
            }
        }
    }
}

/* Levenberg-Marquardt on log current; returns the sum of squares, or infinity */
static double descend(const struct problem *problem, const int *free, double *x, double *residual,
                      double *trial_residual, double *jacobian, int *iterations, int *converged)
{
    static const double scale[P] = {0.1, 1.0, 1.0, 0.1, 1.0, 0.1, 0.1,
                                    0.01, 1.0, 0.1, 0.1, 0.1, 0.1, 1.0};
    double trial[P];
    double c = cost(problem, x, residual);
    double mu = 1e-3;
    int iteration;

    *converged = 0;
    if (!isfinite(c))
        return c;
    for (iteration = 0; iteration < ITERATIONS; iteration++) {
        for (int j = 0; j < P; j++) {
            if (!free[j]) {
                for (int k = 0; k < problem->count; k++)
                    jacobian[k * P + j] = 0.0;
                continue;
            }
            memcpy(trial, x, sizeof trial);
            double h = 1e-6 * fmax(fabs(x[j]), scale[j]);
            trial[j] += h;
            if (!isfinite(cost(problem, trial, trial_residual))) {
                h = -h;
                trial[j] = x[j] + h;
                if (!isfinite(cost(problem, trial, trial_residual)))
                    return INFINITY;
            }
            for (int k = 0; k < problem->count; k++)
                jacobian[k * P + j] = (trial_residual[k] - residual[k]) / h;
        }

        double a[P][P], g[P];
        memset(a, 0, sizeof a);
        memset(g, 0, sizeof g);
        for (int k = 0; k < problem->count; k++) {
            const double *row = &jacobian[k * P];
            for (int i = 0; i < P; i++) {
                g[i] -= row[i] * residual[k];
                for (int j = i; j < P; j++)
                    a[i][j] += row[i] * row[j];
            }
        }
        for (int i = 0; i < P; i++)
            for (int j = 0; j < i; j++)
                a[i][j] = a[j][i];

        int improved = 0;
        while (mu < 1e12) {
            double damped[P][P], b[P], step[P];
            memcpy(damped, a, sizeof a);
            memcpy(b, g, sizeof g);
            for (int i = 0; i < P; i++)
                damped[i][i] += free[i] ? mu * fmax(a[i][i], 1e-12) : 1.0;
            if (solve(damped, b, step) == 0) {
                for (int i = 0; i < P; i++)
                    trial[i] = x[i] + step[i];
                double t = cost(problem, trial, trial_residual);
                if (t < c) {
                    improved = (c - t) > 1e-8 * c ? 1 : 2;
                    memcpy(x, trial, sizeof trial);
                    memcpy(residual, trial_residual, sizeof *residual * problem->count);
                    c = t;
                    mu = fmax(mu / 3.0, 1e-9);
                    break;
                }
            }
            mu *= 4.0;
        }
        if (improved != 1) {
            *converged = 1;
            break;
        }
    }
    *iterations += iteration;
    return c;
}

struct workspace {
    struct problem problem, weighted;
    struct point *used, *judged;
    double *residual, *trial_residual, *jacobian;
};

static void release(struct workspace *work)
{
    free(work->used);
    free(work->judged);
    free(work->residual);
    free(work->trial_residual);
    free(work->jacobian);
}

/* the points above the floor for least squares, the points of positive weight
   for the minimax passes, and room for the descent; 0 when too few points are
   left or memory runs out */
static int prepare(const struct point *points, int count, double ut, double floor,
                   struct workspace *work, struct fit_report *report)
{
    memset(work, 0, sizeof *work);
    memset(report, 0, sizeof *report);
    work->problem.ut = work->weighted.ut = ut;
    work->used = malloc(sizeof *work->used * (count > 0 ? count : 1));
    work->judged = malloc(sizeof *work->judged * (count > 0 ? count : 1));
    if (!work->used || !work->judged)
        return 0;
    for (int k = 0; k < count; k++) {
        if (!(points[k].i > 0.0) || !isfinite(points[k].i))
            continue;
        if (points[k].i > floor)
            work->used[work->problem.count++] = points[k];
        if (points[k].weight > 0.0)
            work->judged[work->weighted.count++] = points[k];
    }
    work->problem.points = work->used;
    work->weighted.points = work->judged;
    report->used = work->problem.count;
    report->weighted = work->weighted.count;
    if (work->problem.count < 2 * P)
        return 0;
    int most = work->problem.count > work->weighted.count ? work->problem.count : work->weighted.count;
    work->residual = malloc(sizeof *work->residual * most);
    work->trial_residual = malloc(sizeof *work->trial_residual * most);
    work->jacobian = malloc(sizeof *work->jacobian * most * P);
    return work->residual && work->trial_residual && work->jacobian;
}

/* the largest weighted relative error of the model at X */
static double worst(const struct problem *weighted, const double *x)
{
    struct ekv model;
    double largest = 0.0;

    ekv_from_vector(x, weighted->ut, &model);
    for (int k = 0; k < weighted->count; k++) {
        const struct point *p = &weighted->points[k];
        double error = p->weight * fabs(ekv_current(&model, p->vg, p->vd, p->vs) / p->i - 1.0);
        if (!isfinite(error))
            return INFINITY;
        largest = fmax(largest, error);
    }
    return largest;
}

/* two descents on rising powers of the weighted relative error after least squares,
   because acceptance judges the largest error where least squares weighs every point
   alike; a pass is kept when it lowers the largest weighted error */
static void minimax(struct workspace *work, const int *free, double *x, struct fit_report *report)
{
    static const int powers[] = {8, 32};
    double best[P];
    double least = worst(&work->weighted, x);
    int converged;

    memcpy(best, x, sizeof best);
    report->worst = least;
    if (work->weighted.count == 0 || !isfinite(least) || !(least > 0.0))
        return;
    for (size_t pass = 0; pass < sizeof powers / sizeof powers[0]; pass++) {
        double trial[P];
        memcpy(trial, best, sizeof trial);
        work->weighted.power = powers[pass];
        work->weighted.scale = least;
        descend(&work->weighted, free, trial, work->residual, work->trial_residual, work->jacobian,
                &report->iterations, &converged);
        double largest = worst(&work->weighted, trial);
        if (largest < least) {
            least = largest;
            memcpy(best, trial, sizeof best);
        }
    }
    memcpy(x, best, sizeof best);
    report->worst = least;
}

/* descends from the given model with only the MOVING parameters free */
int ekv_refit(const struct point *points, int count, double ut, double floor,
              const int *moving, struct ekv *model, struct ekv *plain, struct fit_report *report)
{
    struct workspace work;
    double x[P];
    int status = -1;

    if (prepare(points, count, ut, floor, &work, report)) {
        ekv_to_vector(model, x);
        double c = descend(&work.problem, moving, x, work.residual, work.trial_residual,
                           work.jacobian, &report->iterations, &report->converged);
        if (isfinite(c)) {
            report->plain_rms = sqrt(c / work.problem.count);
            if (plain)
                ekv_from_vector(x, ut, plain);
            minimax(&work, moving, x, report);
            report->rms = sqrt(cost(&work.problem, x, NULL) / work.problem.count);
            ekv_from_vector(x, ut, model);
            status = 0;
        }
    }
    release(&work);
    return status;
}

int ekv_fit(const struct point *points, int count, double ut, double floor,
            struct ekv *model, struct ekv *plain, struct fit_report *report)
{
    /* two starts, each descended directly and after the core terms alone,
       because the fit has more than one minimum */
    static const double sharpness[] = {1.0, 0.6};
    struct workspace work;
    double best = INFINITY;
    double x[P], chosen[P];
    int status = -1;

    if (!prepare(points, count, ut, floor, &work, report))
        goto done;

    /* the core terms first, with the others neutral, then every term */
    static const int core[P] = {1, 1, 1, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0};
    static const int every[P] = {1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1};
    for (size_t s = 0; s < 2 * sizeof sharpness / sizeof sharpness[0]; s++) {
        int converged;
        memset(x, 0, sizeof x);
        start(&work.problem, sharpness[s / 2], x);
        if (s % 2 == 0)
            descend(&work.problem, core, x, work.residual, work.trial_residual, work.jacobian,
                    &report->iterations, &converged);
        double c = descend(&work.problem, every, x, work.residual, work.trial_residual,
                           work.jacobian, &report->iterations, &converged);
        if (c < best) {
            best = c;
            memcpy(chosen, x, sizeof x);
            report->converged = converged;
        }
    }
    if (!isfinite(best))
        goto done;

    report->plain_rms = sqrt(best / work.problem.count);
    if (plain)
        ekv_from_vector(chosen, ut, plain);
    minimax(&work, every, chosen, report);
    report->rms = sqrt(cost(&work.problem, chosen, NULL) / work.problem.count);
    ekv_from_vector(chosen, ut, model);
    status = 0;

done:
    release(&work);
    return status;
}
