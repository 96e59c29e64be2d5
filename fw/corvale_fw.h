/* Corvale bring-up routines */
#ifndef CORVALE_FW_H
#define CORVALE_FW_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

enum corvale_status {
    CORVALE_OK = 0,
    CORVALE_TIMEOUT = 1,
    CORVALE_CAL_FAIL = 2,
    CORVALE_REFUSED = 3
};

/* Register access, provided by the platform; each takes one reference cycle */
uint16_t corvale_platform_read(unsigned address);
void corvale_platform_write(unsigned address, uint16_t value);

/* n is N itself (even, 10 to 16) and ratio the post-divide ratio (1, 2 or 4) */
int corvale_setting_valid(unsigned n, unsigned ratio);
enum corvale_status corvale_init(unsigned n, unsigned ratio, uint32_t timeout);
enum corvale_status corvale_set_rate(unsigned n, unsigned ratio, uint32_t timeout);

#ifdef __cplusplus
}
#endif

#endif
