#include <math.h>
#include <stdlib.h>
#include <string.h>
#include "cell.h"

#define ROOT2 1.4142135623730951
#define STATE_TOLERANCE 1e-11
#define BIT_LINE_TOLERANCE 1e-6

/* current into the storage node of SIDE at Q, with the other node at INPUT */
static double net(const struct cell *cell, int side, double q, double input, double wl, double bl)
{
    const struct ekv *pd = &cell->device[PD0 + side];
    const struct ekv *pg = &cell->device[PG0 + side];
    const struct ekv *pu = &cell->device[PU0 + side];
    double vdd = cell->vdd;

    /* the pull-up is mirrored about its bulk at vdd */
    return ekv_current(pu, vdd - input, vdd - q, 0.0)
        + ekv_current(pg, wl, bl, q)
        - ekv_current(pd, input, q, 0.0);
}

/* narrows the bracket of the node voltage by bisection; the current into the node
   is at least 0 at LOW, at most 0 at HIGH and falls as the node rises */
static void bisect(const struct cell *cell, int side, double input, double wl, double bl,
                   double *low, double *high, double tolerance)
{
    while (*high - *low > tolerance) {
        double middle = 0.5 * (*low + *high);
        if (net(cell, side, middle, input, wl, bl) > 0.0)
            *low = middle;
        else
            *high = middle;
    }
}

double cell_node(const struct cell *cell, int side, double input, double wl, double bl,
                 double low, double high, double tolerance)
{
    bisect(cell, side, input, wl, bl, &low, &high, tolerance);
    return 0.5 * (low + high);
}

/* moves the bracket onto GUESS. Each try tests both ends of a span just under
   TOLERANCE around its aim, and a try that misses aims the next by a Newton step
   with SLOPE, the change of the current with the node between the two latest tests.
   The slope carries over from the point before, because a miss often leaves a
   single test. */
static void narrow(const struct cell *cell, int side, double input, double wl, double bl,
                   double guess, double *slope, double *low, double *high, double tolerance)
{
    double half = 0.45 * tolerance;
    double x = fmin(fmax(guess, *low), *high);
    double latest = NAN, current = NAN, before = NAN, previous = NAN;

    for (int tries = 0; tries < 6 && *high - *low > tolerance; tries++) {
        for (int end = 0; end < 2; end++) {
            double q = end ? x - half : x + half;
            if (q <= *low || q >= *high)
                continue;
            double f = net(cell, side, q, input, wl, bl);
            if (f > 0.0)
                *low = q;
            else
                *high = q;
            before = latest;
            previous = current;
            latest = q;
            current = f;
        }

        if (isfinite(before) && current != previous)
            *slope = (current - previous) / (latest - before);
        x = 0.5 * (*low + *high);
        if (isfinite(latest) && *slope < 0.0) {
            double step = latest - current / *slope;
            if (step > *low && step < *high)
                x = step;
        }
    }
}

/* output of one half against its input on the grid. The output falls as the input
   rises, so the last upper bound holds for the next point and 0 V is a lower bound
   of every point. Each point starts from the line through the two before it. */
void cell_curve(const struct cell *cell, int side, double wl, double bl, double *output)
{
    double vdd = cell->vdd;
    double high = vdd;
    double slope = NAN;

    for (int k = 0; k < cell->points; k++) {
        double input = vdd * k / (cell->points - 1);
        double low = 0.0;
        double guess = k > 1 ? 2.0 * output[k - 1] - output[k - 2] : k ? output[0] : vdd;
        narrow(cell, side, input, wl, bl, guess, &slope, &low, &high, NODE_TOLERANCE);
        bisect(cell, side, input, wl, bl, &low, &high, NODE_TOLERANCE);
        output[k] = 0.5 * (low + high);
    }
}

struct pair {
    double u, w;
};

/* stable, so that points of equal u keep their order */
static void sort_pairs(struct pair *pairs, struct pair *spare, int count)
{
    if (count < 2)
        return;
    int half = count / 2;
    sort_pairs(pairs, spare, half);
    sort_pairs(pairs + half, spare, count - half);
    int i = 0, j = half, k = 0;
    while (i < half && j < count)
        spare[k++] = pairs[j].u < pairs[i].u ? pairs[j++] : pairs[i++];
    while (i < half)
        spare[k++] = pairs[i++];
    while (j < count)
        spare[k++] = pairs[j++];
    memcpy(pairs, spare, sizeof *pairs * count);
}

/* a curve turned 45 degrees, u across the diagonal and w along it; the second
   curve's points are {qb q}, so they are swapped first */
static struct pair *rotate(const double *points, int count, int swap)
{
    struct pair *turned = malloc(sizeof *turned * count);
    struct pair *spare = malloc(sizeof *spare * count);
    if (!turned || !spare) {
        free(turned);
        free(spare);
        return NULL;
    }
    for (int k = 0; k < count; k++) {
        double x = points[2 * k], y = points[2 * k + 1];
        if (swap) {
            double t = x;
            x = y;
            y = t;
        }
        turned[k].u = (x - y) / ROOT2;
        turned[k].w = (x + y) / ROOT2;
    }
    sort_pairs(turned, spare, count);
    free(spare);
    return turned;
}

static double at(const struct pair *curve, int count, double u)
{
    int low = 0, high = count - 1;
    while (high - low > 1) {
        int middle = (low + high) / 2;
        if (curve[middle].u <= u)
            low = middle;
        else
            high = middle;
    }
    if (curve[high].u == curve[low].u)
        return curve[low].w;
    return curve[low].w + (curve[high].w - curve[low].w) * (u - curve[low].u)
        / (curve[high].u - curve[low].u);
}

struct run {
    int sign, first, last;
};

struct stable {
    double u;
    int before, after;   /* runs on either side, -1 at an end of the range */
};

static double extreme(const struct pair *gaps, const struct run *run, int greatest)
{
    double value = gaps[run->first].w;
    for (int k = run->first + 1; k <= run->last; k++)
        if (greatest ? gaps[k].w > value : gaps[k].w < value)
            value = gaps[k].w;
    return value;
}

/* smallest interior local minimum of the gap's size beyond U in DIRECTION, else
   its largest size; negative when there are no points there */
static double approach(const struct pair *gaps, int count, int direction, double u)
{
    double closest = INFINITY, largest = -1.0;
    int first = -1, last = -1;

    for (int k = 0; k < count; k++) {
        if (direction * (gaps[k].u - u) > 0) {
            if (first < 0)
                first = k;
            last = k;
        }
    }
    if (first < 0)
        return -1.0;
    for (int k = first; k <= last; k++) {
        double size = fabs(gaps[k].w);
        if (size > largest)
            largest = size;
        if (k > first && k < last) {
            double before = fabs(gaps[k - 1].w), after = fabs(gaps[k + 1].w);
            if (size > 1e-7 && size <= before && size <= after && size < closest)
                closest = size;
        }
    }
    return isfinite(closest) ? closest : largest;
}

/* the squares of both lobes of a butterfly. A is {q qb ...} with q forced, B is
   {qb q ...} with qb forced. The gap between the turned curves is positive in the
   lobe with q low, so a crossing from a negative to a positive gap is a stable
   point, and so is an end of the range beyond which the curves must still meet.
   The states are taken by the order of the stable points: the first is the state
   with q low, the last the state with q high, and a middle one of five crossings
   is passed over. A state that sags is held while its point stays on its own side
   of the diagonal; a state that is not there is given as minus the closest
   approach on its side. */
int cell_butterfly(const double *a, int a_count, const double *b, int b_count,
                   struct lobes *result)
{
    int status = BUTTERFLY_NO_MEMORY;
    struct pair *ua = rotate(a, a_count, 0);
    struct pair *ub = rotate(b, b_count, 1);
    struct pair *gaps = malloc(sizeof *gaps * (a_count + b_count));
    struct run *runs = malloc(sizeof *runs * (a_count + b_count));
    struct stable *stable = malloc(sizeof *stable * (a_count + b_count + 2));
    if (!ua || !ub || !gaps || !runs || !stable)
        goto done;

    double low = fmax(ua[0].u, ub[0].u);
    double high = fmin(ua[a_count - 1].u, ub[b_count - 1].u);
    status = BUTTERFLY_NO_OVERLAP;
    if (!(high > low))
        goto done;

    /* every u of either curve inside the overlap, once */
    int count = 0, i = 0, j = 0;
    while (i < a_count || j < b_count) {
        double u;
        if (j >= b_count || (i < a_count && ua[i].u <= ub[j].u))
            u = ua[i++].u;
        else
            u = ub[j++].u;
        if (u < low || u > high || (count && u == gaps[count - 1].u))
            continue;
        gaps[count].u = u;
        gaps[count].w = at(ua, a_count, u) - at(ub, b_count, u);
        count++;
    }

    /* stretches of one sign; a gap under 0.1 uV has none */
    int run_count = 0;
    for (int k = 0; k < count; k++) {
        if (fabs(gaps[k].w) <= 1e-7)
            continue;
        int sign = gaps[k].w > 0 ? 1 : -1;
        if (run_count && runs[run_count - 1].sign == sign)
            runs[run_count - 1].last = k;
        else
            runs[run_count++] = (struct run){sign, k, k};
    }
    status = BUTTERFLY_ON_EACH_OTHER;
    if (!run_count)
        goto done;

    int stable_count = 0;
    if (runs[0].sign > 0)
        stable[stable_count++] = (struct stable){gaps[0].u, -1, 0};
    for (int run = 1; run < run_count; run++) {
        if (runs[run].sign > 0) {
            const struct pair *p0 = &gaps[runs[run - 1].last], *p1 = &gaps[runs[run].first];
            double u = p0->u + (p1->u - p0->u) * p0->w / (p0->w - p1->w);
            stable[stable_count++] = (struct stable){u, run - 1, run};
        }
    }
    if (runs[run_count - 1].sign < 0)
        stable[stable_count++] = (struct stable){gaps[count - 1].u, run_count - 1, -1};
    result->crossings = run_count - 1 + (runs[0].sign > 0) + (runs[run_count - 1].sign < 0);

    const struct stable *state_low = stable[0].u < 0.0 ? &stable[0] : NULL;
    const struct stable *state_high = stable[stable_count - 1].u > 0.0 ? &stable[stable_count - 1] : NULL;

    status = BUTTERFLY_NO_SIDE;
    if (state_low) {
        if (state_low->after < 0)
            goto done;
        result->low = extreme(gaps, &runs[state_low->after], 1) / ROOT2;
    } else {
        double closest = approach(gaps, count, -1, stable[0].u);
        if (closest < 0)
            goto done;
        result->low = -closest / ROOT2;
    }
    if (state_high) {
        if (state_high->before < 0)
            goto done;
        result->high = -extreme(gaps, &runs[state_high->before], 0) / ROOT2;
    } else {
        double closest = approach(gaps, count, 1, stable[stable_count - 1].u);
        if (closest < 0)
            goto done;
        result->high = -closest / ROOT2;
    }
    status = BUTTERFLY_OK;

done:
    free(ua);
    free(ub);
    free(gaps);
    free(runs);
    free(stable);
    return status;
}

/* the bit-line voltage that holds the node of SIDE at Q with the other node at
   INPUT: plus infinity above the node's held level, minus infinity where even a
   bit line at 0 V cannot pull it so low */
static double holding_bit_line(const struct cell *cell, int side, double q, double input)
{
    double vdd = cell->vdd;
    double low = 0.0, high = vdd;

    if (net(cell, side, q, input, vdd, high) < 0.0)
        return INFINITY;
    if (net(cell, side, q, input, vdd, low) > 0.0)
        return -INFINITY;
    while (high - low > BIT_LINE_TOLERANCE) {
        double middle = 0.5 * (low + high);
        if (net(cell, side, q, input, vdd, middle) < 0.0)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

/* write trip of SIDE storing 1: the node is walked down from vdd with the other
   half solved at each step, and the bit line that holds it there is found. A bit
   line swept down slowly carries the node past every fold above the lowest holding
   level, so the state is lost below the least holding bit line between the held
   node and the point where the node meets the other node, as the bench's measure
   takes it. A least value inside the walk is a fold and is refined by a parabola
   through its neighbours. */
double cell_trip(const struct cell *cell, int side, int *written)
{
    double vdd = cell->vdd;
    double step = vdd / (cell->points - 1);
    double other_low = 0.0;
    double before = INFINITY, g1 = INFINITY, d1 = 0.0;
    double least = INFINITY;

    *written = 1;
    for (int k = 1; k < cell->points; k++) {
        double q = vdd - k * step;

        /* the other node rises as this one falls; it sets the gates of this side, so it is
           solved to 1 uV, finer than a curve, to keep the flat bottom of the fold smooth */
        double other = cell_node(cell, 1 - side, q, vdd, vdd, other_low, vdd, BIT_LINE_TOLERANCE);
        other_low = fmax(0.0, other - BIT_LINE_TOLERANCE);
        double g = holding_bit_line(cell, side, q, other);
        double d = q - other;

        if (g == -INFINITY) {
            *written = 0;
            return 0.0;
        }
        if (d <= 0.0) {
            if (isfinite(g) && isfinite(g1))
                least = fmin(least, g1 + (g - g1) * d1 / (d1 - d));
            else if (isfinite(g))
                least = fmin(least, g);
            break;
        }
        if (isfinite(g) && isfinite(g1) && isfinite(before) && g > g1 && g1 <= before) {
            double curvature = before - 2.0 * g1 + g;
            if (curvature > 0.0)
                least = fmin(least, g1 - (before - g) * (before - g) / (8.0 * curvature));
        }
        if (isfinite(g))
            least = fmin(least, g);
        before = g1;
        g1 = g;
        d1 = d;
    }

    /* no bit line holds the node on the walk, as where the stored state is lost in
       a read. That is a failure to compute and not a trip of 0 */
    if (!isfinite(least)) {
        *written = -1;
        return 0.0;
    }
    return least;
}

/* a stored state under WL with both bit lines at vdd, by turns on each half from
   the given start until it settles */
static void settle(const struct cell *cell, double wl, double *q, double *qb)
{
    double vdd = cell->vdd;
    for (int k = 0; k < 200; k++) {
        double next_qb = cell_node(cell, 1, *q, wl, vdd, 0.0, vdd, STATE_TOLERANCE);
        double next_q = cell_node(cell, 0, next_qb, wl, vdd, 0.0, vdd, STATE_TOLERANCE);
        double change = fabs(next_q - *q) + fabs(next_qb - *qb);
        *q = next_q;
        *qb = next_qb;
        if (change < STATE_TOLERANCE)
            break;
    }
}

int cell_margins(const struct cell *cell, struct margins *margins)
{
    int n = cell->points;
    double vdd = cell->vdd;
    int status = BUTTERFLY_NO_MEMORY;
    double *output = malloc(sizeof *output * n);
    double *a = malloc(sizeof *a * 2 * n);
    double *b = malloc(sizeof *b * 2 * n);
    double *pulled = malloc(sizeof *pulled * 2 * n);

    memset(margins, 0, sizeof *margins);
    if (!output || !a || !b || !pulled)
        goto done;
    for (int k = 0; k < n; k++)
        a[2 * k] = b[2 * k] = pulled[2 * k] = vdd * k / (n - 1);

    /* hold and read: a is the qb half against q, b the q half against qb */
    for (int read = 0; read <= 1; read++) {
        double wl = read ? vdd : 0.0;
        struct lobes *lobes = read ? &margins->read_lobes : &margins->hold_lobes;
        cell_curve(cell, 1, wl, vdd, output);
        for (int k = 0; k < n; k++)
            a[2 * k + 1] = output[k];
        cell_curve(cell, 0, wl, vdd, output);
        for (int k = 0; k < n; k++)
            b[2 * k + 1] = output[k];
        status = cell_butterfly(a, n, b, n, lobes);
        if (status != BUTTERFLY_OK)
            goto done;
    }
    margins->hold = fmin(margins->hold_lobes.low, margins->hold_lobes.high);
    margins->read = fmin(margins->read_lobes.low, margins->read_lobes.high);

    /* write butterflies: the written half with its bit line at 0 V against the
       other half as in a read; the margin is the closest approach in the lost lobe.
       A stable point on the old state's side of q = qb keeps the old state, and
       such a cell gets the square of that lobe as a negative margin */
    for (int side = 0; side <= 1; side++) {
        struct lobes lobes;
        cell_curve(cell, side, vdd, 0.0, output);
        for (int k = 0; k < n; k++)
            pulled[2 * k + 1] = output[k];
        status = side ? cell_butterfly(pulled, n, b, n, &lobes)
                      : cell_butterfly(a, n, pulled, n, &lobes);
        if (status != BUTTERFLY_OK)
            goto done;
        margins->wsnm_side[side] = side ? -lobes.low : -lobes.high;
    }
    margins->wsnm = fmin(margins->wsnm_side[0], margins->wsnm_side[1]);

    for (int side = 0; side <= 1; side++)
        margins->trip_side[side] = cell_trip(cell, side, &margins->written[side]);
    margins->trip = fmin(margins->trip_side[0], margins->trip_side[1]);

    /* leakage of each held state: the supply and both bit lines, as the bench takes it.
       The node voltages are settled to 10 pV, because an on device turns each
       microvolt of error into picoamperes */
    margins->leakage = 0.0;
    for (int side = 0; side <= 1; side++) {
        double q = side ? 0.0 : vdd, qb = side ? vdd : 0.0;
        settle(cell, 0.0, &q, &qb);
        double leakage = ekv_current(&cell->device[PU0], vdd - qb, vdd - q, 0.0)
            + ekv_current(&cell->device[PU1], vdd - q, vdd - qb, 0.0)
            + ekv_current(&cell->device[PG0], 0.0, vdd, q)
            + ekv_current(&cell->device[PG1], 0.0, vdd, qb);
        margins->leakage = fmax(margins->leakage, leakage);
    }

    /* read current from the bit line on the side that holds 0. Settling from the
       stored levels ends on the outer stable point, the one that the butterfly
       takes as the state, so the state is lost in the read, and gives no current,
       exactly where that point lies across the diagonal */
    for (int side = 0; side <= 1; side++) {
        double q = side ? vdd : 0.0, qb = side ? 0.0 : vdd;
        settle(cell, vdd, &q, &qb);
        double low = side ? qb : q, high = side ? q : qb;
        margins->read_side[side] = high > low
            ? ekv_current(&cell->device[PG0 + side], vdd, vdd, low) : 0.0;
    }
    margins->read_current = fmin(margins->read_side[0], margins->read_side[1]);
    status = BUTTERFLY_OK;

done:
    free(output);
    free(a);
    free(b);
    free(pulled);
    return status;
}
