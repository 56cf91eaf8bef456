#define _POSIX_C_SOURCE 200809L
#include <errno.h>
#include <fcntl.h>
#include <pthread.h>
#include <signal.h>
#include <string.h>
#include <unistd.h>
#include <tcl.h>
#include "signals.h"

static Tcl_AsyncHandler handler;
static Tcl_Interp *target;
static Tcl_Obj *script;
static volatile sig_atomic_t received, arrived;
static struct sigaction previous_interrupt, previous_terminate, previous_hangup;
static int trapped;
static pid_t owner;
static int wake[2] = {-1, -1};

/* only the flag and a byte down the pipe here. Tcl_AsyncMark takes the notifier's
   mutex, which the main thread may hold when the signal lands on it, so the mark is
   made by the watcher thread below. A child forked for a pipeline and not yet exec'd
   dies as it would have untrapped */
static void caught(int number)
{
    if (getpid() != owner) {
        signal(number, SIG_DFL);
        raise(number);
        return;
    }
    int saved = errno;
    received = number;
    arrived = number;
    char byte = 1;
    ssize_t written = write(wake[1], &byte, 1);
    (void)written;
    errno = saved;
}

/* runs outside any signal handler, so it may wait for the notifier's mutex */
static void *watch(void *data)
{
    (void)data;
    for (;;) {
        char byte;
        ssize_t count = read(wake[0], &byte, 1);
        if (count == 1)
            Tcl_AsyncMark(handler);
        else if (count < 0 && errno != EINTR)
            return NULL;
    }
}

static int deliver(ClientData data, Tcl_Interp *interp, int code)
{
    (void)data;
    (void)interp;
    int number = received;
    received = 0;
    if (script == NULL || number == 0)
        return code;

    Tcl_Obj *command = Tcl_DuplicateObj(script);
    Tcl_IncrRefCount(command);
    Tcl_ListObjAppendElement(NULL, command, Tcl_NewStringObj(
        number == SIGINT ? "SIGINT" : number == SIGHUP ? "SIGHUP" : "SIGTERM", -1));
    Tcl_InterpState state = Tcl_SaveInterpState(target, code);
    int status = Tcl_EvalObjEx(target, command, TCL_EVAL_GLOBAL);
    if (status != TCL_OK)
        Tcl_BackgroundException(target, status);
    Tcl_DecrRefCount(command);
    return Tcl_RestoreInterpState(target, state);
}

static void release(void)
{
    if (!trapped)
        return;
    sigaction(SIGINT, &previous_interrupt, NULL);
    sigaction(SIGTERM, &previous_terminate, NULL);
    sigaction(SIGHUP, &previous_hangup, NULL);
    trapped = 0;
}

/* trap SCRIPT: SIGINT, SIGTERM and SIGHUP run SCRIPT with the signal's name appended,
   SIGHUP because the runs lead sessions of their own that a closed terminal misses;
   trap with an empty script puts back the actions that were there before */
static int trap_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    (void)data;
    if (objc != 2) {
        Tcl_WrongNumArgs(interp, 1, objv, "script");
        return TCL_ERROR;
    }
    int length;
    Tcl_GetStringFromObj(objv[1], &length);
    if (length == 0) {
        release();
        if (script != NULL)
            Tcl_DecrRefCount(script);
        script = NULL;
        return TCL_OK;
    }

    if (handler == NULL) {
        pthread_t watcher;
        sigset_t all, before;
        if (pipe(wake) != 0) {
            Tcl_SetObjResult(interp, Tcl_NewStringObj("cannot open the signal pipe", -1));
            return TCL_ERROR;
        }
        fcntl(wake[0], F_SETFD, FD_CLOEXEC);
        fcntl(wake[1], F_SETFD, FD_CLOEXEC);
        handler = Tcl_AsyncCreate(deliver, NULL);
        /* the watcher takes none of the trapped signals itself */
        sigemptyset(&all);
        sigaddset(&all, SIGINT);
        sigaddset(&all, SIGTERM);
        sigaddset(&all, SIGHUP);
        pthread_sigmask(SIG_BLOCK, &all, &before);
        int failed = pthread_create(&watcher, NULL, watch, NULL);
        pthread_sigmask(SIG_SETMASK, &before, NULL);
        if (failed) {
            Tcl_SetObjResult(interp, Tcl_NewStringObj("cannot start the signal watcher", -1));
            return TCL_ERROR;
        }
        pthread_detach(watcher);
    }
    Tcl_IncrRefCount(objv[1]);
    if (script != NULL)
        Tcl_DecrRefCount(script);
    script = objv[1];
    target = interp;
    owner = getpid();
    if (!trapped) {
        arrived = 0;
        struct sigaction action;
        memset(&action, 0, sizeof action);
        action.sa_handler = caught;
        action.sa_flags = SA_RESTART;
        sigemptyset(&action.sa_mask);
        sigaddset(&action.sa_mask, SIGINT);
        sigaddset(&action.sa_mask, SIGTERM);
        sigaddset(&action.sa_mask, SIGHUP);
        if (sigaction(SIGINT, &action, &previous_interrupt) != 0
                || sigaction(SIGTERM, &action, &previous_terminate) != 0
                || sigaction(SIGHUP, &action, &previous_hangup) != 0) {
            Tcl_SetObjResult(interp, Tcl_NewStringObj("cannot trap SIGINT, SIGTERM and SIGHUP", -1));
            return TCL_ERROR;
        }
        trapped = 1;
    }
    return TCL_OK;
}

/* arrived: the trapped signal that has come since the trap was set, or 0. The mark
   that runs the script reaches the main thread through the watcher, a little later,
   so a batch asks this before it starts another run */
static int arrived_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    (void)data;
    if (objc != 1) {
        Tcl_WrongNumArgs(interp, 1, objv, "");
        return TCL_ERROR;
    }
    Tcl_SetObjResult(interp, Tcl_NewIntObj(arrived));
    return TCL_OK;
}

void signals_init(Tcl_Interp *interp)
{
    Tcl_CreateObjCommand(interp, "::asaki::signals::arrived", arrived_command, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::asaki::signals::trap", trap_command, NULL, NULL);
}
