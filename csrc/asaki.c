#include <math.h>
#include <stdlib.h>
#include <tcl.h>
#include "ekv.h"
#include "fit.h"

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
    }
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

/* fit POINTS TEMP FLOOR, with points as vg vd vs i */
static int fit_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    struct ekv model;
    struct fit_report report;
    struct point *points;
    double temp, floor;
    int count;

    (void)data;
    if (objc != 4) {
        Tcl_WrongNumArgs(interp, 1, objv, "points temp floor");
        return TCL_ERROR;
    }
    if (Tcl_GetDoubleFromObj(interp, objv[2], &temp) != TCL_OK
            || Tcl_GetDoubleFromObj(interp, objv[3], &floor) != TCL_OK)
        return TCL_ERROR;
    if (get_points(interp, objv[1], 4, &points, &count) != TCL_OK)
        return TCL_ERROR;
    int status = ekv_fit(points, count, ekv_thermal(temp), floor, &model, &report);
    Tcl_Free((char *)points);
    if (status != 0) {
        Tcl_SetObjResult(interp, Tcl_ObjPrintf(
            "the fit failed on %d points above %g A", report.used, floor));
        return TCL_ERROR;
    }
    Tcl_Obj *result = Tcl_NewDictObj();
    for (int j = 0; j < EKV_PARAMETERS; j++)
        Tcl_DictObjPut(interp, result, Tcl_NewStringObj(ekv_names[j], -1),
                       Tcl_NewDoubleObj(ekv_get(&model, j)));
    Tcl_DictObjPut(interp, result, Tcl_NewStringObj("temp", -1), Tcl_NewDoubleObj(temp));
    Tcl_DictObjPut(interp, result, Tcl_NewStringObj("rms", -1), Tcl_NewDoubleObj(report.rms));
    Tcl_DictObjPut(interp, result, Tcl_NewStringObj("used", -1), Tcl_NewIntObj(report.used));
    Tcl_DictObjPut(interp, result, Tcl_NewStringObj("iterations", -1), Tcl_NewIntObj(report.iterations));
    Tcl_DictObjPut(interp, result, Tcl_NewStringObj("converged", -1), Tcl_NewIntObj(report.converged));
    Tcl_SetObjResult(interp, result);
    return TCL_OK;
}

/* names of the fitted parameters, in the order of the library's columns */
static int names_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    (void)data;
    if (objc != 1) {
        Tcl_WrongNumArgs(interp, 1, objv, "");
        return TCL_ERROR;
    }
    Tcl_Obj *result = Tcl_NewListObj(0, NULL);
    for (int j = 0; j < EKV_PARAMETERS; j++)
        Tcl_ListObjAppendElement(interp, result, Tcl_NewStringObj(ekv_names[j], -1));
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
    return Tcl_PkgProvide(interp, "asakimodel", "0.1");
}
