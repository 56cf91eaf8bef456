#include <math.h>
#include <stdlib.h>
#include <string.h>
#include <tcl.h>
#include "ekv.h"
#include "fit.h"
#include "cell.h"
#include "signals.h"

#define GRID_MOST 32

/* a model is a dict of the fitted parameters and the temperature in C */
static int get_model(Tcl_Interp *interp, Tcl_Obj *dict, struct ekv *model)
{
    Tcl_Obj *value;
    double number;

    for (int j = 0; j < EKV_PARAMETERS; j++) {
        if (Tcl_DictObjGet(interp, dict, Tcl_NewStringObj(ekv_names[j], -1), &value) != TCL_OK)
            return TCL_ERROR;
        if (!value) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("the model has no %s", ekv_names[j]));
            return TCL_ERROR;
        }
        if (Tcl_GetDoubleFromObj(interp, value, &number) != TCL_OK)
            return TCL_ERROR;
        ekv_set(model, j, number);
    }
    if (Tcl_DictObjGet(interp, dict, Tcl_NewStringObj("temp", -1), &value) != TCL_OK)
        return TCL_ERROR;
    if (!value) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("the model has no temp", -1));
        return TCL_ERROR;
    }
    if (Tcl_GetDoubleFromObj(interp, value, &number) != TCL_OK)
        return TCL_ERROR;
    model->ut = ekv_thermal(number);
    if (!(model->n > 0.0) || !(model->is > 0.0) || !(model->phi > 0.0)
            || !(model->vdibl > 0.0) || !(model->sharp > 0.0)) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj(
            "the model needs positive n, is, phi, vdibl and sharp", -1));
        return TCL_ERROR;
    }
    return TCL_OK;
}

/* points are a flat list of vg vd vs and, where a current is wanted, i */
static int get_points(Tcl_Interp *interp, Tcl_Obj *list, int width, struct point **points, int *count)
{
    int length;
    Tcl_Obj **items;

    if (Tcl_ListObjGetElements(interp, list, &length, &items) != TCL_OK)
        return TCL_ERROR;
    if (length % width != 0) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("points come in groups of %d numbers", width));
        return TCL_ERROR;
    }
    *count = (int)(length / width);
    *points = (struct point *)Tcl_Alloc(sizeof **points * (*count > 0 ? *count : 1));
    for (int k = 0; k < *count; k++) {
        double v[4] = {0.0, 0.0, 0.0, 0.0};
        for (int j = 0; j < width; j++) {
            if (Tcl_GetDoubleFromObj(interp, items[k * width + j], &v[j]) != TCL_OK) {
                Tcl_Free((char *)*points);
                return TCL_ERROR;
            }
        }
        (*points)[k].vg = v[0];
        (*points)[k].vd = v[1];
        (*points)[k].vs = v[2];
        (*points)[k].i = v[3];
        (*points)[k].weight = 0.0;
    }
    return TCL_OK;
}

/* one minimax weight a point, none negative */
static int get_weights(Tcl_Interp *interp, Tcl_Obj *list, struct point *points, int count)
{
    int length;
    Tcl_Obj **items;

    if (Tcl_ListObjGetElements(interp, list, &length, &items) != TCL_OK)
        return TCL_ERROR;
    if (length != count) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("%d weights for %d points", length, count));
        return TCL_ERROR;
    }
    for (int k = 0; k < count; k++) {
        if (Tcl_GetDoubleFromObj(interp, items[k], &points[k].weight) != TCL_OK)
            return TCL_ERROR;
        if (!(points[k].weight >= 0.0) || !isfinite(points[k].weight)) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("weight %d is not a finite number of at least 0", k + 1));
            return TCL_ERROR;
        }
    }
    return TCL_OK;
}

/* the fitted parameters into DICT */
static void put_model(Tcl_Interp *interp, Tcl_Obj *dict, const struct ekv *model)
{
    for (int j = 0; j < EKV_PARAMETERS; j++)
        Tcl_DictObjPut(interp, dict, Tcl_NewStringObj(ekv_names[j], -1),
                       Tcl_NewDoubleObj(ekv_get(model, j)));
}

static void put_report(Tcl_Interp *interp, Tcl_Obj *dict, const struct fit_report *report)
{
    Tcl_DictObjPut(interp, dict, Tcl_NewStringObj("rms", -1), Tcl_NewDoubleObj(report->rms));
    Tcl_DictObjPut(interp, dict, Tcl_NewStringObj("worst", -1), Tcl_NewDoubleObj(report->worst));
    Tcl_DictObjPut(interp, dict, Tcl_NewStringObj("weighted", -1), Tcl_NewIntObj(report->weighted));
    Tcl_DictObjPut(interp, dict, Tcl_NewStringObj("used", -1), Tcl_NewIntObj(report->used));
    Tcl_DictObjPut(interp, dict, Tcl_NewStringObj("iterations", -1), Tcl_NewIntObj(report->iterations));
    Tcl_DictObjPut(interp, dict, Tcl_NewStringObj("converged", -1), Tcl_NewIntObj(report->converged));
}

/* a command of no arguments that gives a list of names */
static int name_list(Tcl_Interp *interp, int objc, Tcl_Obj *const objv[],
                     const char *const *names, int count)
{
    if (objc != 1) {
        Tcl_WrongNumArgs(interp, 1, objv, "");
        return TCL_ERROR;
    }
    Tcl_Obj *result = Tcl_NewListObj(0, NULL);
    for (int k = 0; k < count; k++)
        Tcl_ListObjAppendElement(interp, result, Tcl_NewStringObj(names[k], -1));
    Tcl_SetObjResult(interp, result);
    return TCL_OK;
}

/* current MODEL VG VD VS */
static int current_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    struct ekv model;
    double v[3];

    (void)data;
    if (objc != 5) {
        Tcl_WrongNumArgs(interp, 1, objv, "model vg vd vs");
        return TCL_ERROR;
    }
    if (get_model(interp, objv[1], &model) != TCL_OK)
        return TCL_ERROR;
    for (int j = 0; j < 3; j++)
        if (Tcl_GetDoubleFromObj(interp, objv[2 + j], &v[j]) != TCL_OK)
            return TCL_ERROR;
    Tcl_SetObjResult(interp, Tcl_NewDoubleObj(ekv_current(&model, v[0], v[1], v[2])));
    return TCL_OK;
}

/* currents MODEL POINTS, with points as vg vd vs i; the i are ignored */
static int currents_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    struct ekv model;
    struct point *points;
    int count;

    (void)data;
    if (objc != 3) {
        Tcl_WrongNumArgs(interp, 1, objv, "model points");
        return TCL_ERROR;
    }
    if (get_model(interp, objv[1], &model) != TCL_OK)
        return TCL_ERROR;
    if (get_points(interp, objv[2], 4, &points, &count) != TCL_OK)
        return TCL_ERROR;
    Tcl_Obj *result = Tcl_NewListObj(0, NULL);
    for (int k = 0; k < count; k++)
        Tcl_ListObjAppendElement(interp, result,
            Tcl_NewDoubleObj(ekv_current(&model, points[k].vg, points[k].vd, points[k].vs)));
    Tcl_Free((char *)points);
    Tcl_SetObjResult(interp, result);
    return TCL_OK;
}

/* threshold MODEL VD CURRENT LOW HIGH: the gate voltage between LOW and HIGH at
   which the current with the source at the bulk reaches CURRENT, by bisection.
   The bracket must stay near the fitted range, where the current rises with the gate. */
static int threshold_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    struct ekv model;
    double vd, target, low, high;

    (void)data;
    if (objc != 6) {
        Tcl_WrongNumArgs(interp, 1, objv, "model vd current low high");
        return TCL_ERROR;
    }
    if (get_model(interp, objv[1], &model) != TCL_OK
            || Tcl_GetDoubleFromObj(interp, objv[2], &vd) != TCL_OK
            || Tcl_GetDoubleFromObj(interp, objv[3], &target) != TCL_OK
            || Tcl_GetDoubleFromObj(interp, objv[4], &low) != TCL_OK
            || Tcl_GetDoubleFromObj(interp, objv[5], &high) != TCL_OK)
        return TCL_ERROR;
    if (!(target > 0.0) || !(vd > 0.0) || !(low < high)
            || !(ekv_current(&model, low, vd, 0.0) < target)
            || !(ekv_current(&model, high, vd, 0.0) > target)) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf(
            "the model does not reach %g A between %g and %g V", target, low, high));
        return TCL_ERROR;
    }
    for (int k = 0; k < 60; k++) {
        double middle = 0.5 * (low + high);
        if (ekv_current(&model, middle, vd, 0.0) < target)
            low = middle;
        else
            high = middle;
    }
    Tcl_SetObjResult(interp, Tcl_NewDoubleObj(0.5 * (low + high)));
    return TCL_OK;
}

/* fit POINTS TEMP FLOOR WEIGHTS, with points as vg vd vs i: least squares of ln
   current over the points above FLOOR, then the minimax passes over the points of
   positive weight. The result holds the least-squares fit under the key plain */
static int fit_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    struct ekv model;
    struct fit_report report;
    struct point *points;
    struct ekv plain;
    double temp, floor;
    int count;

    (void)data;
    if (objc != 5) {
        Tcl_WrongNumArgs(interp, 1, objv, "points temp floor weights");
        return TCL_ERROR;
    }
    if (Tcl_GetDoubleFromObj(interp, objv[2], &temp) != TCL_OK
            || Tcl_GetDoubleFromObj(interp, objv[3], &floor) != TCL_OK)
        return TCL_ERROR;
    if (get_points(interp, objv[1], 4, &points, &count) != TCL_OK)
        return TCL_ERROR;
    if (get_weights(interp, objv[4], points, count) != TCL_OK) {
        Tcl_Free((char *)points);
        return TCL_ERROR;
    }
    int status = ekv_fit(points, count, ekv_thermal(temp), floor, &model, &plain, &report);
    Tcl_Free((char *)points);
    if (status != 0) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf(
            "the fit failed on %d points above %g A", report.used, floor));
        return TCL_ERROR;
    }
    Tcl_Obj *result = Tcl_NewDictObj();
    Tcl_Obj *before = Tcl_NewDictObj();
    put_model(interp, result, &model);
    put_model(interp, before, &plain);
    Tcl_DictObjPut(interp, result, Tcl_NewStringObj("temp", -1), Tcl_NewDoubleObj(temp));
    Tcl_DictObjPut(interp, before, Tcl_NewStringObj("temp", -1), Tcl_NewDoubleObj(temp));
    put_report(interp, result, &report);
    Tcl_DictObjPut(interp, before, Tcl_NewStringObj("rms", -1), Tcl_NewDoubleObj(report.plain_rms));
    Tcl_DictObjPut(interp, result, Tcl_NewStringObj("plain", -1), before);
    Tcl_SetObjResult(interp, result);
    return TCL_OK;
}

#ifndef ASAKI_METHOD
#error "ASAKI_METHOD must name the version of the model and fit sources"
#endif

/* the version of the model and its fit, a checksum of their sources */
static int method_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    (void)data;
    if (objc != 1) {
        Tcl_WrongNumArgs(interp, 1, objv, "");
        return TCL_ERROR;
    }
    Tcl_SetObjResult(interp, Tcl_NewStringObj(ASAKI_METHOD, -1));
    return TCL_OK;
}

/* names of the fitted parameters, in the order of the library's columns */
static int names_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    (void)data;
    return name_list(interp, objc, objv, ekv_names, EKV_PARAMETERS);
}

/* refit MODEL POINTS FLOOR MOVING WEIGHTS: descends from MODEL with the named
   parameters free, as fit does */
static int refit_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    struct ekv model;
    struct fit_report report;
    struct point *points;
    struct ekv plain;
    double floor;
    int count, length, moving[EKV_PARAMETERS] = {0};
    Tcl_Obj **names;

    (void)data;
    if (objc != 6) {
        Tcl_WrongNumArgs(interp, 1, objv, "model points floor moving weights");
        return TCL_ERROR;
    }
    if (get_model(interp, objv[1], &model) != TCL_OK
            || Tcl_GetDoubleFromObj(interp, objv[3], &floor) != TCL_OK
            || Tcl_ListObjGetElements(interp, objv[4], &length, &names) != TCL_OK)
        return TCL_ERROR;
    for (int k = 0; k < length; k++) {
        int found = 0;
        for (int j = 0; j < EKV_PARAMETERS; j++)
            if (strcmp(Tcl_GetString(names[k]), ekv_names[j]) == 0)
                moving[j] = found = 1;
        if (!found) {
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("no parameter %s", Tcl_GetString(names[k])));
            return TCL_ERROR;
        }
    }
    double ut = model.ut;
    if (get_points(interp, objv[2], 4, &points, &count) != TCL_OK)
        return TCL_ERROR;
    if (get_weights(interp, objv[5], points, count) != TCL_OK) {
        Tcl_Free((char *)points);
        return TCL_ERROR;
    }
    int status = ekv_refit(points, count, ut, floor, moving, &model, &plain, &report);
    Tcl_Free((char *)points);
    if (status != 0) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf(
            "the refit failed on %d points above %g A", report.used, floor));
        return TCL_ERROR;
    }
    Tcl_Obj *result = Tcl_DuplicateObj(objv[1]);
    Tcl_Obj *before = Tcl_DuplicateObj(objv[1]);
    put_model(interp, result, &model);
    put_model(interp, before, &plain);
    put_report(interp, result, &report);
    Tcl_DictObjPut(interp, before, Tcl_NewStringObj("rms", -1), Tcl_NewDoubleObj(report.plain_rms));
    Tcl_DictObjPut(interp, result, Tcl_NewStringObj("plain", -1), before);
    Tcl_SetObjResult(interp, result);
    return TCL_OK;
}

/* a butterfly curve as a flat list of at least two points whose first coordinate is a number */
static int get_curve(Tcl_Interp *interp, Tcl_Obj *list, double **points, int *count)
{
    int length;
    Tcl_Obj **items;

    if (Tcl_ListObjGetElements(interp, list, &length, &items) != TCL_OK)
        return TCL_ERROR;
    if (length % 2 != 0 || length < 4) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("a curve is a list of at least two x y pairs", -1));
        return TCL_ERROR;
    }
    *count = length / 2;
    *points = (double *)Tcl_Alloc(sizeof **points * length);
    for (int k = 0; k < length; k++) {
        if (Tcl_GetDoubleFromObj(interp, items[k], &(*points)[k]) != TCL_OK || !isfinite((*points)[k])) {
            Tcl_Free((char *)*points);
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("a curve holds '%s'", Tcl_GetString(items[k])));
            return TCL_ERROR;
        }
    }
    return TCL_OK;
}

static const char *const butterfly_problems[] = {
    "", "out of memory", "the two transfer curves do not overlap",
    "the two transfer curves lie on each other", "no points on the side of a lost state"
};

static Tcl_Obj *lobes_dict(Tcl_Interp *interp, const struct lobes *lobes)
{
    Tcl_Obj *result = Tcl_NewDictObj();
    Tcl_DictObjPut(interp, result, Tcl_NewStringObj("low", -1), Tcl_NewDoubleObj(lobes->low));
    Tcl_DictObjPut(interp, result, Tcl_NewStringObj("high", -1), Tcl_NewDoubleObj(lobes->high));
    Tcl_DictObjPut(interp, result, Tcl_NewStringObj("crossings", -1), Tcl_NewIntObj(lobes->crossings));
    return result;
}

/* butterfly A B, with A as {q qb ...} and B as {qb q ...} */
static int butterfly_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    double *a, *b;
    int a_count, b_count;
    struct lobes lobes;

    (void)data;
    if (objc != 3) {
        Tcl_WrongNumArgs(interp, 1, objv, "a b");
        return TCL_ERROR;
    }
    if (get_curve(interp, objv[1], &a, &a_count) != TCL_OK)
        return TCL_ERROR;
    if (get_curve(interp, objv[2], &b, &b_count) != TCL_OK) {
        Tcl_Free((char *)a);
        return TCL_ERROR;
    }
    int status = cell_butterfly(a, a_count, b, b_count, &lobes);
    Tcl_Free((char *)a);
    Tcl_Free((char *)b);
    if (status != BUTTERFLY_OK) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj(butterfly_problems[status], -1));
        return TCL_ERROR;
    }
    Tcl_SetObjResult(interp, lobes_dict(interp, &lobes));
    return TCL_OK;
}

/* a cell from six models in the order pd0 pd1 pg0 pg1 pu0 pu1 */
static int get_cell(Tcl_Interp *interp, Tcl_Obj *list, Tcl_Obj *vdd, Tcl_Obj *points, struct cell *cell)
{
    int length;
    Tcl_Obj **items;

    if (Tcl_ListObjGetElements(interp, list, &length, &items) != TCL_OK)
        return TCL_ERROR;
    if (length != CELL_DEVICES) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("a cell takes six models, pd0 pd1 pg0 pg1 pu0 pu1", -1));
        return TCL_ERROR;
    }
    for (int k = 0; k < CELL_DEVICES; k++)
        if (get_model(interp, items[k], &cell->device[k]) != TCL_OK)
            return TCL_ERROR;
    if (Tcl_GetDoubleFromObj(interp, vdd, &cell->vdd) != TCL_OK
            || Tcl_GetIntFromObj(interp, points, &cell->points) != TCL_OK)
        return TCL_ERROR;
    if (!(cell->vdd > 0.1 && cell->vdd < 2.0) || cell->points < 21 || cell->points > 4001) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj(
            "the supply must lie between 0.1 and 2 V and a curve hold 21 to 4001 points", -1));
        return TCL_ERROR;
    }
    return TCL_OK;
}

/* curve MODELS VDD POINTS SIDE WL BL: the output of one half on the input grid */
static int curve_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    struct cell cell;
    int side;
    double wl, bl;

    (void)data;
    if (objc != 7) {
        Tcl_WrongNumArgs(interp, 1, objv, "models vdd points side wl bl");
        return TCL_ERROR;
    }
    if (get_cell(interp, objv[1], objv[2], objv[3], &cell) != TCL_OK
            || Tcl_GetIntFromObj(interp, objv[4], &side) != TCL_OK
            || Tcl_GetDoubleFromObj(interp, objv[5], &wl) != TCL_OK
            || Tcl_GetDoubleFromObj(interp, objv[6], &bl) != TCL_OK)
        return TCL_ERROR;
    if ((side != 0 && side != 1) || !(bl >= 0.0 && bl <= cell.vdd)) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("the side is 0 or 1 and the bit line lies between 0 and vdd", -1));
        return TCL_ERROR;
    }
    double *output = (double *)Tcl_Alloc(sizeof *output * cell.points);
    cell_curve(&cell, side, wl, bl, output);
    Tcl_Obj *result = Tcl_NewListObj(0, NULL);
    for (int k = 0; k < cell.points; k++)
        Tcl_ListObjAppendElement(interp, result, Tcl_NewDoubleObj(output[k]));
    Tcl_Free((char *)output);
    Tcl_SetObjResult(interp, result);
    return TCL_OK;
}

static const char *const figure_names[] = {
    "hold", "read", "trip", "wsnm", "leakage", "read_current",
    "hold_low", "hold_high", "hold_crossings", "read_low", "read_high", "read_crossings",
    "trip_q", "trip_qb", "written_q", "written_qb", "wsnm_q", "wsnm_qb", "read_current_q", "read_current_qb"
};

#define FIGURES ((int)(sizeof figure_names / sizeof figure_names[0]))

static void figure_values(const struct margins *m, double *values)
{
    double list[] = {
        m->hold, m->read, m->trip, m->wsnm, m->leakage, m->read_current,
        m->hold_lobes.low, m->hold_lobes.high, m->hold_lobes.crossings,
        m->read_lobes.low, m->read_lobes.high, m->read_lobes.crossings,
        m->trip_side[0], m->trip_side[1], m->written[0], m->written[1],
        m->wsnm_side[0], m->wsnm_side[1], m->read_side[0], m->read_side[1]
    };
    memcpy(values, list, sizeof list);
}

static Tcl_Obj *figure_list(Tcl_Interp *interp, const struct margins *m)
{
    double values[FIGURES];
    Tcl_Obj *result = Tcl_NewListObj(0, NULL);
    figure_values(m, values);
    for (int k = 0; k < FIGURES; k++)
        Tcl_ListObjAppendElement(interp, result, Tcl_NewDoubleObj(values[k]));
    return result;
}

/* figures: the names of the values that margins and cells give */
static int figures_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    (void)data;
    return name_list(interp, objc, objv, figure_names, FIGURES);
}

/* margins MODELS VDD POINTS: the figures of one cell, as a list in the order of figures */
static int margins_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    struct cell cell;
    struct margins margins;

    (void)data;
    if (objc != 4) {
        Tcl_WrongNumArgs(interp, 1, objv, "models vdd points");
        return TCL_ERROR;
    }
    if (get_cell(interp, objv[1], objv[2], objv[3], &cell) != TCL_OK)
        return TCL_ERROR;
    int status = cell_margins(&cell, &margins);
    if (status != BUTTERFLY_OK) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf("the cell's butterfly: %s", butterfly_problems[status]));
        return TCL_ERROR;
    }
    Tcl_SetObjResult(interp, figure_list(interp, &margins));
    return TCL_OK;
}

/* one device size at one corner: fitted models at rising delvto, taken between them
   in the fitted vector and straight on beyond the ends */
struct variant {
    int count;
    double delvto[GRID_MOST];
    double x[GRID_MOST][EKV_PARAMETERS];
    double ut;
};

static int get_variant(Tcl_Interp *interp, Tcl_Obj *dict, struct variant *variant)
{
    Tcl_Obj *grid, *models, **shifts, **items;
    int count, model_count;
    struct ekv model;

    if (Tcl_DictObjGet(interp, dict, Tcl_NewStringObj("delvto", -1), &grid) != TCL_OK
            || Tcl_DictObjGet(interp, dict, Tcl_NewStringObj("models", -1), &models) != TCL_OK)
        return TCL_ERROR;
    if (!grid || !models) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("a device holds delvto and models", -1));
        return TCL_ERROR;
    }
    if (Tcl_ListObjGetElements(interp, grid, &count, &shifts) != TCL_OK
            || Tcl_ListObjGetElements(interp, models, &model_count, &items) != TCL_OK)
        return TCL_ERROR;
    if (count < 2 || count > GRID_MOST || count != model_count) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf(
            "a device holds 2 to %d models, one for each delvto", GRID_MOST));
        return TCL_ERROR;
    }
    variant->count = count;
    for (int k = 0; k < count; k++) {
        if (Tcl_GetDoubleFromObj(interp, shifts[k], &variant->delvto[k]) != TCL_OK
                || get_model(interp, items[k], &model) != TCL_OK)
            return TCL_ERROR;
        if (k && !(variant->delvto[k] > variant->delvto[k - 1])) {
            Tcl_SetObjResult(interp, Tcl_NewStringObj("a device's delvto must rise", -1));
            return TCL_ERROR;
        }
        if (k && model.ut != variant->ut) {
            Tcl_SetObjResult(interp, Tcl_NewStringObj("a device's models differ in temperature", -1));
            return TCL_ERROR;
        }
        variant->ut = model.ut;
        ekv_to_vector(&model, variant->x[k]);
    }
    return TCL_OK;
}

static void variant_at(const struct variant *variant, double delvto, struct ekv *model)
{
    int k = 0;
    while (k < variant->count - 2 && delvto > variant->delvto[k + 1])
        k++;
    double t = (delvto - variant->delvto[k]) / (variant->delvto[k + 1] - variant->delvto[k]);
    double x[EKV_PARAMETERS];
    for (int j = 0; j < EKV_PARAMETERS; j++)
        x[j] = variant->x[k][j] + t * (variant->x[k + 1][j] - variant->x[k][j]);
    ekv_from_vector(x, variant->ut, model);
}

/* shifted DEVICE DELVTO: the model of one device at a delvto shift from its corner's own */
static int shifted_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    struct variant variant;
    struct ekv model;
    double delvto;
    Tcl_Obj *models, *first, *temp;

    (void)data;
    if (objc != 3) {
        Tcl_WrongNumArgs(interp, 1, objv, "device delvto");
        return TCL_ERROR;
    }
    if (get_variant(interp, objv[1], &variant) != TCL_OK
            || Tcl_GetDoubleFromObj(interp, objv[2], &delvto) != TCL_OK)
        return TCL_ERROR;
    variant_at(&variant, delvto, &model);
    if (Tcl_DictObjGet(interp, objv[1], Tcl_NewStringObj("models", -1), &models) != TCL_OK
            || Tcl_ListObjIndex(interp, models, 0, &first) != TCL_OK
            || Tcl_DictObjGet(interp, first, Tcl_NewStringObj("temp", -1), &temp) != TCL_OK)
        return TCL_ERROR;
    Tcl_Obj *result = Tcl_NewDictObj();
    put_model(interp, result, &model);
    Tcl_DictObjPut(interp, result, Tcl_NewStringObj("temp", -1), temp);
    Tcl_SetObjResult(interp, result);
    return TCL_OK;
}

/* cells DEVICES VDD POINTS DRAWS: DEVICES holds the pull-down, pass gate and pull-up,
   DRAWS six delvto a cell in the order pd0 pd1 pg0 pg1 pu0 pu1; a list of figures a cell */
static int cells_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    struct variant variants[3];
    struct cell cell;
    struct margins margins;
    int length, count;
    Tcl_Obj **items, **draws;

    (void)data;
    if (objc != 5) {
        Tcl_WrongNumArgs(interp, 1, objv, "devices vdd points draws");
        return TCL_ERROR;
    }
    if (Tcl_ListObjGetElements(interp, objv[1], &length, &items) != TCL_OK)
        return TCL_ERROR;
    if (length != 3) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj("a cell takes three devices, pd pg pu", -1));
        return TCL_ERROR;
    }
    for (int k = 0; k < 3; k++)
        if (get_variant(interp, items[k], &variants[k]) != TCL_OK)
            return TCL_ERROR;
    if (Tcl_GetDoubleFromObj(interp, objv[2], &cell.vdd) != TCL_OK
            || Tcl_GetIntFromObj(interp, objv[3], &cell.points) != TCL_OK
            || Tcl_ListObjGetElements(interp, objv[4], &count, &draws) != TCL_OK)
        return TCL_ERROR;
    if (!(cell.vdd > 0.1 && cell.vdd < 2.0) || cell.points < 21 || cell.points > 4001 || count % CELL_DEVICES) {
        Tcl_SetObjResult(interp, Tcl_NewStringObj(
            "the supply lies between 0.1 and 2 V, a curve holds 21 to 4001 points and a cell six draws", -1));
        return TCL_ERROR;
    }
    Tcl_Obj *result = Tcl_NewListObj(0, NULL);
    for (int c = 0; c < count / CELL_DEVICES; c++) {
        for (int k = 0; k < CELL_DEVICES; k++) {
            double delvto;
            if (Tcl_GetDoubleFromObj(interp, draws[c * CELL_DEVICES + k], &delvto) != TCL_OK) {
                Tcl_DecrRefCount(result);
                return TCL_ERROR;
            }
            variant_at(&variants[k / 2], delvto, &cell.device[k]);
        }
        int status = cell_margins(&cell, &margins);
        if (status != BUTTERFLY_OK) {
            Tcl_DecrRefCount(result);
            Tcl_SetObjResult(interp, Tcl_ObjPrintf("cell %d's butterfly: %s", c + 1, butterfly_problems[status]));
            return TCL_ERROR;
        }
        Tcl_ListObjAppendElement(interp, result, figure_list(interp, &margins));
    }
    Tcl_SetObjResult(interp, result);
    return TCL_OK;
}

int Asakimodel_Init(Tcl_Interp *interp)
{
    if (Tcl_InitStubs(interp, "8.6", 0) == NULL)
        return TCL_ERROR;
    Tcl_CreateObjCommand(interp, "::asaki::model::current", current_command, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::asaki::model::currents", currents_command, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::asaki::model::threshold", threshold_command, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::asaki::model::fit", fit_command, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::asaki::model::names", names_command, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::asaki::model::method", method_command, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::asaki::model::refit", refit_command, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::asaki::model::butterfly", butterfly_command, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::asaki::model::curve", curve_command, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::asaki::model::figures", figures_command, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::asaki::model::margins", margins_command, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::asaki::model::cells", cells_command, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::asaki::model::shifted", shifted_command, NULL, NULL);
    signals_init(interp);
    return Tcl_PkgProvide(interp, "asakimodel", "0.1");
}
