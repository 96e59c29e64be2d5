/* Generated from fw/registers.toml by python3 fw/gen_registers.py fw/registers.toml -o fw/corvale_regs.h; do not edit. */
#ifndef CORVALE_REGS_H
#define CORVALE_REGS_H

/* CTRL */
#define CORVALE_CTRL_ADDR 0x0u
#define CORVALE_CTRL_ENABLE_SHIFT 0u
#define CORVALE_CTRL_ENABLE_MASK 0x0001u
#define CORVALE_CTRL_START_SHIFT 1u
#define CORVALE_CTRL_START_MASK 0x0002u  /* self-clearing, reads 0 */
#define CORVALE_CTRL_FREE_RUN_SHIFT 2u
#define CORVALE_CTRL_FREE_RUN_MASK 0x0004u
#define CORVALE_CTRL_PRESET_SHIFT 3u
#define CORVALE_CTRL_PRESET_MASK 0x0008u  /* track from COARSE, FINE and DELAY in gear 1 */
#define CORVALE_CTRL_FREEZE_SHIFT 4u
#define CORVALE_CTRL_FREEZE_MASK 0x0010u  /* frequency loop held; a FINE write loads the DCO at once */

/* RATE */
#define CORVALE_RATE_ADDR 0x1u
#define CORVALE_RATE_N_SHIFT 0u
#define CORVALE_RATE_N_MASK 0x001fu  /* N itself */
#define CORVALE_RATE_N_MIN 10u
#define CORVALE_RATE_N_MAX 16u
#define CORVALE_RATE_N_STEP 2u
#define CORVALE_RATE_RATIO_SHIFT 8u
#define CORVALE_RATE_RATIO_MASK 0x0300u  /* divide by 1, 2, 4 */
#define CORVALE_RATE_RATIO_MIN 0u
#define CORVALE_RATE_RATIO_MAX 2u
#define CORVALE_RATE_RATIO_STEP 1u

/* STATUS */
#define CORVALE_STATUS_ADDR 0x2u
#define CORVALE_STATUS_LOCK_SHIFT 0u
#define CORVALE_STATUS_LOCK_MASK 0x0001u
#define CORVALE_STATUS_LOSS_OF_LOCK_SHIFT 1u
#define CORVALE_STATUS_LOSS_OF_LOCK_MASK 0x0002u  /* sticky, write 1 to clear */
#define CORVALE_STATUS_CAL_FAIL_SHIFT 2u
#define CORVALE_STATUS_CAL_FAIL_MASK 0x0004u
#define CORVALE_STATUS_BAD_WRITE_SHIFT 3u
#define CORVALE_STATUS_BAD_WRITE_MASK 0x0008u  /* sticky, write 1 to clear */
#define CORVALE_STATUS_STATE_SHIFT 4u
#define CORVALE_STATUS_STATE_MASK 0x00f0u

/* COARSE */
#define CORVALE_COARSE_ADDR 0x3u
#define CORVALE_COARSE_CODE_SHIFT 0u
#define CORVALE_COARSE_CODE_MASK 0x000fu

/* FINE */
#define CORVALE_FINE_ADDR 0x4u
#define CORVALE_FINE_FRACTION_SHIFT 0u
#define CORVALE_FINE_FRACTION_MASK 0x000fu
#define CORVALE_FINE_CODE_SHIFT 4u
#define CORVALE_FINE_CODE_MASK 0x1ff0u  /* integer code */

/* DELAY */
#define CORVALE_DELAY_ADDR 0x5u
#define CORVALE_DELAY_CODE_SHIFT 0u
#define CORVALE_DELAY_CODE_MASK 0x003fu  /* tap */
#define CORVALE_DELAY_M_SHIFT 8u
#define CORVALE_DELAY_M_MASK 0x3f00u  /* elements per DCO period */

#endif
