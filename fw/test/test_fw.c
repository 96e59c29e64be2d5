/* Firmware unit test against the register-file fake */
#include <stdio.h>

#include "corvale_fw.h"
#include "corvale_regs.h"
#include "fake_registers.h"

static int passed, failed;

static void expect(const char *name, int condition, const char *detail)
{
    if (condition) {
        passed++;
        printf("ok   %s\n", name);
    } else {
        failed++;
        printf("FAIL %s: %s\n", name, detail);
    }
}

static unsigned accesses(void)
{
    return fake.reads + fake.writes;
}

/* ratio is the divide ratio, 1, 2 or 4 */
static int locked_at(unsigned n, unsigned ratio)
{
    unsigned code = ratio == 4 ? 2 : ratio == 2 ? 1 : 0;

    return fake.lock && fake.rate == (uint16_t)(n | code << CORVALE_RATE_RATIO_SHIFT);
}

/* Normal operation */

static void test_init_locks(void)
{
    fake_reset();
    int status = corvale_init(16, 1, 100);
    expect("init locks", status == CORVALE_OK && locked_at(16, 1), "status or setting wrong");
    expect("init enables with free_run and preset clear",
           fake.ctrl == CORVALE_CTRL_ENABLE_MASK, "CTRL not enable alone");
    expect("init waits for the lock cycles", accesses() >= fake.lock_cycles + 3,
           "returned before the fake could lock");
}

static void test_set_rate_steps(void)
{
    static const unsigned settings[][2] = {{10, 1}, {16, 2}, {10, 4}, {16, 1}};
    int good = 1;

    fake_reset();
    fake.flag_lag = 3;
    good = corvale_init(16, 1, 100) == CORVALE_OK;
    for (unsigned i = 0; i < sizeof settings / sizeof settings[0]; i++) {
        unsigned before = accesses();
        int status = corvale_set_rate(settings[i][0], settings[i][1], 100);
        good = good && status == CORVALE_OK && locked_at(settings[i][0], settings[i][1]) &&
               accesses() - before >= fake.lock_cycles + fake.flag_lag;
    }
    expect("set_rate relocks at each setting despite stale lock", good,
           "a step failed or returned on the old lock");
}

/* Timeouts */

static void test_timeouts(void)
{
    fake_reset();
    fake.lock_cycles = 500;
    expect("init times out", corvale_init(16, 1, 100) == CORVALE_TIMEOUT, "no timeout");
    expect("init timeout counts register accesses", accesses() == 100,
           "access count differs from the timeout");

    fake_reset();
    corvale_init(16, 1, 100);
    fake.lock_cycles = 500;
    unsigned before = accesses();
    expect("set_rate times out", corvale_set_rate(12, 1, 64) == CORVALE_TIMEOUT, "no timeout");
    expect("set_rate timeout counts register accesses", accesses() - before == 64,
           "access count differs from the timeout");

    fake_reset();
    expect("zero timeout makes no access",
           corvale_init(16, 1, 0) == CORVALE_TIMEOUT && accesses() == 0, "accessed the bus");

    fake_reset();
    expect("timeout one short of lock",
           corvale_init(16, 1, fake.lock_cycles + 3) == CORVALE_TIMEOUT, "locked too early");
    fake_reset();
    expect("timeout just long enough",
           corvale_init(16, 1, fake.lock_cycles + 4) == CORVALE_OK, "missed the lock");
}

/* Calibration failure */

static void test_calibration_failure(void)
{
    fake_reset();
    fake.short_line = 1;
    expect("init reports calibration failure", corvale_init(16, 1, 100) == CORVALE_CAL_FAIL,
           "wrong status");

    fake_reset();
    corvale_init(16, 1, 100);
    fake.short_line = 1;
    fake.flag_lag = 2;
    expect("set_rate reports calibration failure",
           corvale_set_rate(10, 1, 100) == CORVALE_CAL_FAIL, "wrong status");

    fake_reset();
    fake.cal_fail = 1;
    fake.flag_lag = 4;
    expect("stale cal_fail is not reported", corvale_init(16, 1, 100) == CORVALE_OK,
           "reported the previous run's failure");
}

/* Refused settings */

static void test_refused_in_c(void)
{
    static const unsigned settings[][2] = {
        {13, 1}, {8, 1}, {18, 1}, {0, 1}, {42, 1}, {26, 1}, {16, 0}, {16, 3}, {16, 8}, {10, 5},
    };
    int good = 1;

    fake_reset();
    corvale_init(16, 2, 100);
    unsigned before = accesses();
    for (unsigned i = 0; i < sizeof settings / sizeof settings[0]; i++) {
        good = good && corvale_set_rate(settings[i][0], settings[i][1], 100) == CORVALE_REFUSED;
        good = good && corvale_init(settings[i][0], settings[i][1], 100) == CORVALE_REFUSED;
    }
    expect("refused settings return 3", good, "a bad setting was accepted");
    expect("refused settings make no access", accesses() == before, "the bus was used");
    expect("refused settings keep the running setting", locked_at(16, 2), "setting changed");
    expect("good edge settings pass",
           corvale_setting_valid(10, 1) && corvale_setting_valid(16, 4) &&
               corvale_setting_valid(12, 2) && !corvale_setting_valid(11, 2),
           "range check wrong");
}

static void test_refused_by_logic(void)
{
    fake_reset();
    corvale_init(16, 2, 100);
    fake.refuse_all = 1;
    expect("bad_write from the logic returns 3", corvale_set_rate(10, 1, 100) == CORVALE_REFUSED,
           "wrong status");
    expect("bad_write leaves the setting", locked_at(16, 2), "setting changed");
}

/* Sticky bits */

static void test_sticky_cleared(void)
{
    fake_reset();
    fake.loss_of_lock = 1;
    fake.bad_write = 1;
    expect("stale bad_write does not refuse init", corvale_init(16, 1, 100) == CORVALE_OK,
           "wrong status");
    expect("init clears the sticky bits", !fake.loss_of_lock && !fake.bad_write,
           "a sticky bit is still set");

    fake.loss_of_lock = 1;
    fake.bad_write = 1;
    expect("stale bad_write does not refuse set_rate", corvale_set_rate(12, 1, 100) == CORVALE_OK,
           "wrong status");
    expect("set_rate clears the sticky bits", !fake.loss_of_lock && !fake.bad_write,
           "a sticky bit is still set");
}

int main(void)
{
    test_init_locks();
    test_set_rate_steps();
    test_timeouts();
    test_calibration_failure();
    test_refused_in_c();
    test_refused_by_logic();
    test_sticky_cleared();

    printf("%d passed, %d failed\n", passed, failed);
    return failed != 0;
}
