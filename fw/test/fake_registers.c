/* Register-file fake for the firmware unit test */
#include "fake_registers.h"

#include "corvale_fw.h"
#include "corvale_regs.h"

struct fake_registers fake;

void fake_reset(void)
{
    struct fake_registers clean = {0};

    clean.lock_cycles = 20;
    clean.rate = (uint16_t)(16u | (0u << CORVALE_RATE_RATIO_SHIFT));
    fake = clean;
}

static void begin_search(void)
{
    fake.restart_pending = 0;
    fake.lock = 0;
    fake.cal_fail = 0;
    fake.searching = 1;
    fake.cycles_left = fake.lock_cycles;
}

/* Called at the edge that takes the restarting write */
static void restart(void)
{
    fake.restart_pending = 1;
    fake.lag_left = fake.flag_lag;
    if (fake.lag_left == 0)
        begin_search();
}

/* One reference edge */
static void tick(void)
{
    if (fake.restart_pending) {
        if (--fake.lag_left == 0)
            begin_search();
        return;
    }

    if (!fake.searching)
        return;
    if (fake.cycles_left > 1) {
        fake.cycles_left--;
        return;
    }
    fake.searching = 0;
    if (fake.short_line)
        fake.cal_fail = 1;
    else
        fake.lock = 1;
}

static uint16_t status_word(void)
{
    return (uint16_t)((fake.lock ? CORVALE_STATUS_LOCK_MASK : 0u) |
                      (fake.loss_of_lock ? CORVALE_STATUS_LOSS_OF_LOCK_MASK : 0u) |
                      (fake.cal_fail ? CORVALE_STATUS_CAL_FAIL_MASK : 0u) |
                      (fake.bad_write ? CORVALE_STATUS_BAD_WRITE_MASK : 0u));
}

uint16_t corvale_platform_read(unsigned address)
{
    uint16_t value = 0;

    fake.reads++;
    switch (address) {
    case CORVALE_CTRL_ADDR: value = fake.ctrl; break;
    case CORVALE_RATE_ADDR: value = fake.rate; break;
    case CORVALE_STATUS_ADDR: value = status_word(); break;
    case CORVALE_COARSE_ADDR: value = fake.coarse; break;
    case CORVALE_FINE_ADDR: value = fake.fine; break;
    case CORVALE_DELAY_ADDR: value = fake.delay; break;
    default: break;
    }
    tick();
    return value;
}

void corvale_platform_write(unsigned address, uint16_t value)
{
    unsigned n = (value & CORVALE_RATE_N_MASK) >> CORVALE_RATE_N_SHIFT;
    unsigned ratio = (value & CORVALE_RATE_RATIO_MASK) >> CORVALE_RATE_RATIO_SHIFT;

    fake.writes++;
    tick();

    switch (address) {
    case CORVALE_CTRL_ADDR:
        fake.ctrl = (uint16_t)(value & ~CORVALE_CTRL_START_MASK);
        if (!(value & CORVALE_CTRL_ENABLE_MASK)) {
            fake.lock = 0;
            fake.searching = 0;
            fake.restart_pending = 0;
        } else if (value & CORVALE_CTRL_START_MASK) {
            restart();
        }
        break;
    case CORVALE_RATE_ADDR:
        fake.rate_writes++;
        if (fake.refuse_all || n % 2 != 0 || n < 10 || n > 16 || ratio > 2) {
            fake.bad_write = 1;
        } else {
            fake.rate = value;
            if (fake.ctrl & CORVALE_CTRL_ENABLE_MASK)
                restart();
        }
        break;
    case CORVALE_STATUS_ADDR:
        if (value & CORVALE_STATUS_LOSS_OF_LOCK_MASK)
            fake.loss_of_lock = 0;
        if (value & CORVALE_STATUS_BAD_WRITE_MASK)
            fake.bad_write = 0;
        break;
    case CORVALE_COARSE_ADDR: fake.coarse = value; break;
    case CORVALE_FINE_ADDR: fake.fine = value; break;
    case CORVALE_DELAY_ADDR: fake.delay = value; break;
    default: break;
    }
}
