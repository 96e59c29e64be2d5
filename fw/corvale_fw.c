/* Corvale bring-up routines */
#include "corvale_fw.h"

#include "corvale_regs.h"

#define STICKY_MASK (CORVALE_STATUS_LOSS_OF_LOCK_MASK | CORVALE_STATUS_BAD_WRITE_MASK)

/* Register accesses left before the routine gives up */
struct budget {
    uint32_t left;
};

static int bus_read(struct budget *budget, unsigned address, uint16_t *value)
{
    if (budget->left == 0)
        return 0;
    budget->left--;
    *value = corvale_platform_read(address);
    return 1;
}

static int bus_write(struct budget *budget, unsigned address, uint16_t value)
{
    if (budget->left == 0)
        return 0;
    budget->left--;
    corvale_platform_write(address, value);
    return 1;
}

static int in_range(unsigned value, unsigned low, unsigned high, unsigned step)
{
    return value >= low && value <= high && (value - low) % step == 0;
}

/* Divide ratio 1, 2 or 4 to its RATE code */
static int ratio_code(unsigned ratio, unsigned *code)
{
    unsigned shift = 0;

    while (shift < 31 && (1u << shift) < ratio)
        shift++;
    if ((1u << shift) != ratio)
        return 0;
    if (!in_range(shift, CORVALE_RATE_RATIO_MIN, CORVALE_RATE_RATIO_MAX, CORVALE_RATE_RATIO_STEP))
        return 0;
    *code = shift;
    return 1;
}

int corvale_setting_valid(unsigned n, unsigned ratio)
{
    unsigned code;

    return in_range(n, CORVALE_RATE_N_MIN, CORVALE_RATE_N_MAX, CORVALE_RATE_N_STEP) &&
           ratio_code(ratio, &code);
}

static uint16_t rate_word(unsigned n, unsigned ratio)
{
    unsigned code = 0;

    ratio_code(ratio, &code);
    return (uint16_t)(((n << CORVALE_RATE_N_SHIFT) & CORVALE_RATE_N_MASK) |
                      ((code << CORVALE_RATE_RATIO_SHIFT) & CORVALE_RATE_RATIO_MASK));
}

/* Clear the sticky bits, so that what the routine sees afterwards is its own */
static int clear_sticky(struct budget *budget)
{
    return bus_write(budget, CORVALE_STATUS_ADDR, STICKY_MASK);
}

/*
 * Lock and cal_fail may still show the previous run for a cycle or two after
 * the write that restarts the loop, so neither is believed until STATUS has
 * once read with both low. bad_write is believed at any time, since it was
 * cleared before the write.
 */
static enum corvale_status wait_for_lock(struct budget *budget)
{
    uint16_t status;
    int restarted = 0;

    for (;;) {
        if (!bus_read(budget, CORVALE_STATUS_ADDR, &status))
            return CORVALE_TIMEOUT;
        if (status & CORVALE_STATUS_BAD_WRITE_MASK)
            return CORVALE_REFUSED;

        if (!restarted) {
            restarted = !(status & (CORVALE_STATUS_LOCK_MASK | CORVALE_STATUS_CAL_FAIL_MASK));
            continue;
        }

        if (status & CORVALE_STATUS_CAL_FAIL_MASK)
            return CORVALE_CAL_FAIL;
        if (status & CORVALE_STATUS_LOCK_MASK)
            return CORVALE_OK;
    }
}

enum corvale_status corvale_init(unsigned n, unsigned ratio, uint32_t timeout)
{
    struct budget budget = {timeout};

    if (!corvale_setting_valid(n, ratio))
        return CORVALE_REFUSED;

    if (!clear_sticky(&budget))
        return CORVALE_TIMEOUT;
    if (!bus_write(&budget, CORVALE_RATE_ADDR, rate_word(n, ratio)))
        return CORVALE_TIMEOUT;

    /* Start with free_run and preset clear: full search and calibration */
    if (!bus_write(&budget, CORVALE_CTRL_ADDR,
                   CORVALE_CTRL_ENABLE_MASK | CORVALE_CTRL_START_MASK))
        return CORVALE_TIMEOUT;

    return wait_for_lock(&budget);
}

enum corvale_status corvale_set_rate(unsigned n, unsigned ratio, uint32_t timeout)
{
    struct budget budget = {timeout};

    if (!corvale_setting_valid(n, ratio))
        return CORVALE_REFUSED;

    if (!clear_sticky(&budget))
        return CORVALE_TIMEOUT;

    /* A good write while enabled starts the relock */
    if (!bus_write(&budget, CORVALE_RATE_ADDR, rate_word(n, ratio)))
        return CORVALE_TIMEOUT;

    return wait_for_lock(&budget);
}
