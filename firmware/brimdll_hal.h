/* Hardware layer of the brimdll bring-up code, supplied by the platform that links it. */
#ifndef BRIMDLL_HAL_H
#define BRIMDLL_HAL_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* register access, address 0 to 3 */
uint8_t brimdll_hal_read(uint8_t address);
void brimdll_hal_write(uint8_t address, uint8_t value);

/* free-running time in nanoseconds, and a wait of at least the given time */
uint64_t brimdll_hal_time_ns(void);
void brimdll_hal_delay_ns(uint32_t duration_ns);

#ifdef __cplusplus
}
#endif

#endif
