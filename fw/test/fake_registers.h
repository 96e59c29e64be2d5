/* Register-file fake for the firmware unit test */
#ifndef FAKE_REGISTERS_H
#define FAKE_REGISTERS_H

#include <stdint.h>

struct fake_registers {
    /* behaviour */
    unsigned lock_cycles;  /* from the restarting write to lock or cal_fail */
    unsigned flag_lag;     /* cycles that lock and cal_fail keep their old value */
    int short_line;        /* calibration fails instead of locking */
    int refuse_all;        /* flag bad_write on every RATE write */

    /* registers */
    uint16_t ctrl, rate, coarse, fine, delay;
    int lock, loss_of_lock, cal_fail, bad_write;

    /* loop */
    unsigned lag_left, cycles_left;
    int restart_pending, searching;

    /* bus record */
    unsigned reads, writes, rate_writes;
};

extern struct fake_registers fake;

void fake_reset(void);

#endif
