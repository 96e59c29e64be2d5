/* Bring-up scenario for the DPI bus master, run as a coroutine */
#ifndef _GNU_SOURCE
#define _GNU_SOURCE
#endif

#include <stdint.h>
#include <stdio.h>
#include <ucontext.h>

#include "corvale_fw.h"
#include "corvale_regs.h"

#ifdef __cplusplus
extern "C" {
#endif

/* DPI imports of model/corvale_fw_master.sv */
void corvale_fw_start(int short_line, int timeout);
void corvale_fw_resume(int rdata, int *write, int *address, int *wdata, int *rate_write,
                       int *step, int *failures, int *done);

#ifdef __cplusplus
}
#endif

enum { STACK_BYTES = 256 * 1024 };

static ucontext_t master_context;
static ucontext_t firmware_context;
static unsigned char firmware_stack[STACK_BYTES] __attribute__((aligned(16)));

/* Access handed from the firmware to the master */
static struct {
    int write;
    unsigned address;
    uint16_t wdata;
    uint16_t rdata;
} bus;

static struct {
    int started;
    int finished;
    int short_line;
    uint32_t timeout;
    int step;
    int failures;
    unsigned long accesses;
} run;

/* Platform access: hand the access to the master and wait for its edge */
static void yield_to_master(void)
{
    run.accesses++;
    swapcontext(&firmware_context, &master_context);
}

uint16_t corvale_platform_read(unsigned address)
{
    bus.write = 0;
    bus.address = address;
    yield_to_master();
    return bus.rdata;
}

void corvale_platform_write(unsigned address, uint16_t value)
{
    bus.write = 1;
    bus.address = address;
    bus.wdata = value;
    yield_to_master();
}

static const char *status_name(int status)
{
    switch (status) {
    case CORVALE_OK: return "ok";
    case CORVALE_TIMEOUT: return "timeout";
    case CORVALE_CAL_FAIL: return "calibration failure";
    case CORVALE_REFUSED: return "refused";
    default: return "unknown";
    }
}

static void record(const char *routine, unsigned n, unsigned ratio, int status, int expected,
                   unsigned long start)
{
    int miss = status != expected;

    if (miss)
        run.failures++;
    printf("corvale_fw: step %d %s N %u ratio %u: %s (expected %s) after %lu accesses%s\n",
           run.step, routine, n, ratio, status_name(status), status_name(expected),
           run.accesses - start, miss ? ", FAIL" : "");
    fflush(stdout);
}

static void check(const char *what, int good)
{
    if (!good)
        run.failures++;
    printf("corvale_fw: step %d %s: %s\n", run.step, what, good ? "ok" : "FAIL");
    fflush(stdout);
}

static void step_rate(unsigned n, unsigned ratio, int expected)
{
    unsigned long start = run.accesses;

    run.step++;
    record("set_rate", n, ratio, corvale_set_rate(n, ratio, run.timeout), expected, start);
}

static void scenario(void)
{
    static const unsigned settings[][2] = {{10, 1}, {16, 2}, {10, 4}, {16, 1}};
    unsigned long start = run.accesses;
    uint16_t status;

    /* Cold start at 6.4 GHz, which a short line cannot calibrate */
    run.step = 0;
    if (run.short_line) {
        record("init", 16, 1, corvale_init(16, 1, run.timeout), CORVALE_CAL_FAIL, start);
        return;
    }
    record("init", 16, 1, corvale_init(16, 1, run.timeout), CORVALE_OK, start);

    /* 4.0, 3.2 and 1.0 GHz, then 6.4 GHz again */
    for (unsigned i = 0; i < sizeof settings / sizeof settings[0]; i++)
        step_rate(settings[i][0], settings[i][1], CORVALE_OK);

    /* Odd N, refused before the write */
    step_rate(13, 1, CORVALE_REFUSED);
    status = corvale_platform_read(CORVALE_STATUS_ADDR);
    check("lock kept after the refused setting", (status & CORVALE_STATUS_LOCK_MASK) != 0);

    /* The same write on the bus, refused by the logic */
    run.step++;
    corvale_platform_write(CORVALE_RATE_ADDR, 13u | 0u << CORVALE_RATE_RATIO_SHIFT);
    status = corvale_platform_read(CORVALE_STATUS_ADDR);
    check("bad_write set by an odd N", (status & CORVALE_STATUS_BAD_WRITE_MASK) != 0);
    check("lock kept after the bad write", (status & CORVALE_STATUS_LOCK_MASK) != 0);
    corvale_platform_write(CORVALE_STATUS_ADDR, CORVALE_STATUS_BAD_WRITE_MASK);
    status = corvale_platform_read(CORVALE_STATUS_ADDR);
    check("bad_write cleared", (status & CORVALE_STATUS_BAD_WRITE_MASK) == 0);
}

static void firmware_main(void)
{
    scenario();
    printf("corvale_fw: done, %d failures\n", run.failures);
    fflush(stdout);
    run.finished = 1;
}

void corvale_fw_start(int short_line, int timeout)
{
    run.started = 1;
    run.finished = 0;
    run.short_line = short_line != 0;
    run.timeout = timeout > 0 ? (uint32_t)timeout : 0;
    run.step = 0;
    run.failures = 0;
    run.accesses = 0;

    /* A restart after reset abandons the old coroutine and reuses its stack */
    getcontext(&firmware_context);
    firmware_context.uc_stack.ss_sp = firmware_stack;
    firmware_context.uc_stack.ss_size = sizeof firmware_stack;
    firmware_context.uc_link = &master_context;
    makecontext(&firmware_context, firmware_main, 0);
}

void corvale_fw_resume(int rdata, int *write, int *address, int *wdata, int *rate_write,
                       int *step, int *failures, int *done)
{
    if (run.started && !run.finished) {
        bus.rdata = (uint16_t)rdata;
        swapcontext(&master_context, &firmware_context);
    }

    if (!run.started || run.finished) {
        *write = 0;
        *address = CORVALE_STATUS_ADDR;
        *wdata = 0;
    } else {
        *write = bus.write;
        *address = (int)bus.address;
        *wdata = bus.write ? bus.wdata : 0;
    }
    *rate_write = *write && *address == CORVALE_RATE_ADDR;
    *step = run.step;
    *failures = run.failures;
    *done = run.finished;
}
