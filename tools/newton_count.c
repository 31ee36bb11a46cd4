/*
 * newton_count: a diagnostic preload for ngspice that counts the Newton iterations of every
 * time-point attempt, for finding the nodes and moments where the iteration struggles. It is not
 * part of the IP and no bench or CI step uses it.
 *
 *   make newton-count
 *   NEWTON_COUNT_OUT=build/nc LD_PRELOAD=$PWD/build/newton_count.so ngspice -b deck.sp
 *
 * Each ngspice process writes build/nc.PID: one line for every attempt of 20 or more iterations
 * (its time and count) and a summary. ngspice 45 allows up to 100 iterations a time point in a
 * transient, so an attempt that ends at 101 did not converge.
 *
 * How it works: when ngspice loads the kit's PSP model library, the preload replaces the model's
 * eval entry in its OSDI descriptor (OSDI 0.3 and later: eval sits after the name, the counts and
 * offsets, and the access and setup entries, 152 bytes into the descriptor on x86-64) with a
 * counter that calls the model's own eval. One iteration is one eval of the first instance that
 * the time point evaluates; a new time point is a new abstime in the simulator's info.
 */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

typedef struct {
    char **names;
    double *vals;
    char **names_str;
    char **vals_str;
} SimParas;

typedef struct {
    SimParas paras;
    double abstime;
    double *prev_solve;
    double *prev_state;
    double *next_state;
    uint32_t flags;
} SimInfo;

typedef uint32_t (*eval_fn)(void *handle, void *inst, void *model, SimInfo *info);

#define EVAL_OFFSET 152
#define MAX_ITER 200
#define REPORT_FROM 20

static eval_fn model_eval;
static double point_time = -1.0;
static void *point_first;
static long point_iterations;
static long histogram[MAX_ITER + 1];
static FILE *out;

static void close_point(void)
{
    if (!point_iterations)
        return;
    long n = point_iterations > MAX_ITER ? MAX_ITER : point_iterations;
    histogram[n]++;
    if (n >= REPORT_FROM && out)
        fprintf(out, "attempt t=%.9g iterations=%ld\n", point_time, n);
    point_iterations = 0;
}

static uint32_t counted_eval(void *handle, void *inst, void *model, SimInfo *info)
{
    if (info->abstime != point_time) {
        close_point();
        point_time = info->abstime;
        point_first = inst;
    }
    if (inst == point_first)
        point_iterations++;
    return model_eval(handle, inst, model, info);
}

static void summary(void)
{
    close_point();
    if (!out)
        return;
    long attempts = 0, iterations = 0, longest = 0, from20 = 0, from50 = 0;
    for (int n = 0; n <= MAX_ITER; n++) {
        attempts += histogram[n];
        iterations += n * histogram[n];
        if (histogram[n])
            longest = n;
        if (n >= 20)
            from20 += histogram[n];
        if (n >= 50)
            from50 += histogram[n];
    }
    fprintf(out, "summary attempts=%ld iterations=%ld longest=%ld from20=%ld from50=%ld\n",
            attempts, iterations, longest, from20, from50);
    fclose(out);
}

void *dlopen(const char *file, int flags)
{
    static void *(*real_dlopen)(const char *, int);
    if (!real_dlopen)
        real_dlopen = (void *(*)(const char *, int))dlsym(RTLD_NEXT, "dlopen");
    void *library = real_dlopen(file, flags);
    if (!library || !file || !strstr(file, "psp103.osdi") || model_eval)
        return library;
    char *descriptor = dlsym(library, "OSDI_DESCRIPTORS");
    if (!descriptor)
        return library;
    long page = sysconf(_SC_PAGESIZE);
    uintptr_t start = (uintptr_t)(descriptor + EVAL_OFFSET) & ~(uintptr_t)(page - 1);
    if (mprotect((void *)start, 2 * page, PROT_READ | PROT_WRITE) != 0)
        return library;
    model_eval = *(eval_fn *)(descriptor + EVAL_OFFSET);
    *(eval_fn *)(descriptor + EVAL_OFFSET) = counted_eval;
    const char *prefix = getenv("NEWTON_COUNT_OUT");
    char name[1024];
    snprintf(name, sizeof name, "%s.%d", prefix ? prefix : "newton_count", (int)getpid());
    out = fopen(name, "w");
    atexit(summary);
    return library;
}
