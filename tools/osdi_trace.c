// Preloaded into ngspice to find where a run turns to nan: every OSDI evaluation is checked, and each Newton
// pass (one sweep over the devices) whose terminal voltages leave +-TRACE_LIMIT volts, or hold a nan, is
// reported with the device and terminal that carried the largest value. With TRACE_TRAP set, the first
// invalid floating-point operation stops the program, so a debugger shows the model that made the nan.
//
//   make trace
//   LD_PRELOAD=$PWD/build/trace/libosdi_trace.so ngspice -b run.sp 2> trace.log

#define _GNU_SOURCE
#include <dlfcn.h>
#include <fenv.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

// offsets in the OSDI 0.3 descriptor, instance handle and simulation info
enum { TERMINALS = 12, NODE_MAPPING = 96, EVAL = 152, HANDLE_NAME = 8, ABSTIME = 32, PREVIOUS_SOLVE = 40 };
enum { SLOTS = 16 };

typedef uint32_t (*eval_function)(void *, void *, void *, void *);

static eval_function original[SLOTS];
static char *descriptor[SLOTS];
static int slots;
static double limit = 3.0;

static void *first_instance;
static long pass;
static double pass_largest, pass_time;
static char pass_device[256];
static uint32_t pass_terminal;
static int pass_nan;

static void report_pass(void) {
    if (pass_largest > limit || pass_nan)
        fprintf(stderr, "pass %ld t=%.9g largest %.4g V at %s terminal %u%s\n", pass, pass_time, pass_largest,
                pass_device, pass_terminal, pass_nan ? " nan" : "");
    pass_largest = 0;
    pass_nan = 0;
}

static uint32_t checked_eval(int slot, void *handle, void *instance, void *model, void *info) {
    char *table = descriptor[slot];
    uint32_t terminals = *(uint32_t *)(table + TERMINALS);
    uint32_t *mapping = (uint32_t *)((char *)instance + *(uint32_t *)(table + NODE_MAPPING));
    double *solve = *(double **)((char *)info + PREVIOUS_SOLVE);

    if (!first_instance)
        first_instance = instance;
    if (instance == first_instance) {
        report_pass();
        pass++;
    }

    for (uint32_t terminal = 0; solve && terminal < terminals; terminal++) {
        double value = solve[mapping[terminal]];
        if (isnan(value)) {
            pass_nan = 1;
        } else if (fabs(value) > pass_largest) {
            pass_largest = fabs(value);
            pass_time = *(double *)((char *)info + ABSTIME);
            pass_terminal = terminal;
            snprintf(pass_device, sizeof pass_device, "%s", *(char **)((char *)handle + HANDLE_NAME));
        }
    }
    return original[slot](handle, instance, model, info);
}

#define WRAPPER(n) \
    static uint32_t wrapper##n(void *h, void *i, void *m, void *s) { return checked_eval(n, h, i, m, s); }
WRAPPER(0) WRAPPER(1) WRAPPER(2) WRAPPER(3) WRAPPER(4) WRAPPER(5) WRAPPER(6) WRAPPER(7)
WRAPPER(8) WRAPPER(9) WRAPPER(10) WRAPPER(11) WRAPPER(12) WRAPPER(13) WRAPPER(14) WRAPPER(15)
static eval_function wrappers[SLOTS] = {
    wrapper0, wrapper1, wrapper2, wrapper3, wrapper4, wrapper5, wrapper6, wrapper7,
    wrapper8, wrapper9, wrapper10, wrapper11, wrapper12, wrapper13, wrapper14, wrapper15};

__attribute__((constructor)) static void start(void) {
    if (getenv("TRACE_LIMIT"))
        limit = atof(getenv("TRACE_LIMIT"));
    if (getenv("TRACE_TRAP"))
        feenableexcept(FE_INVALID);
}

// ngspice finds each model's descriptor table with dlsym, so the table's eval entries are swapped here
void *dlsym(void *library, const char *name) {
    static void *(*real_dlsym)(void *, const char *);
    if (!real_dlsym)
        real_dlsym = dlvsym(RTLD_NEXT, "dlsym", "GLIBC_2.34");
    if (!real_dlsym)
        real_dlsym = dlvsym(RTLD_NEXT, "dlsym", "GLIBC_2.2.5");

    void *found = real_dlsym(library, name);
    if (!found || strcmp(name, "OSDI_DESCRIPTORS") != 0)
        return found;

    uint32_t *count = real_dlsym(library, "OSDI_NUM_DESCRIPTORS");
    uint32_t *size = real_dlsym(library, "OSDI_DESCRIPTOR_SIZE");
    long page = sysconf(_SC_PAGESIZE);
    for (uint32_t k = 0; count && size && k < *count && slots < SLOTS; k++, slots++) {
        char *table = (char *)found + (size_t)k * *size;
        uintptr_t start = (uintptr_t)(table + EVAL) & ~(uintptr_t)(page - 1);
        mprotect((void *)start, 2 * page, PROT_READ | PROT_WRITE);
        descriptor[slots] = table;
        original[slots] = *(eval_function *)(table + EVAL);
        *(eval_function *)(table + EVAL) = wrappers[slots];
    }
    return found;
}
