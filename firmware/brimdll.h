/* Bring-up of the brimdll multiplying DLL through its four registers. */
#ifndef BRIMDLL_H
#define BRIMDLL_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* registers */
#define BRIMDLL_CTRL 0u
#define BRIMDLL_N 1u
#define BRIMDLL_BAND 2u
#define BRIMDLL_STATUS 3u

/* CTRL bits */
#define BRIMDLL_CTRL_START 0x01u
#define BRIMDLL_CTRL_OVERRIDE 0x02u
#define BRIMDLL_CTRL_AUTO_RELOCK 0x04u

/* BAND/TRIM fields */
#define BRIMDLL_BAND_MASK 0x0fu
#define BRIMDLL_TRIM_SHIFT 4u
#define BRIMDLL_TRIM_MASK 0x30u

/* STATUS bits */
#define BRIMDLL_STATUS_LOCK 0x01u
#define BRIMDLL_STATUS_LOL 0x02u
#define BRIMDLL_STATUS_FAIL 0x04u
#define BRIMDLL_STATUS_BUSY 0x08u
#define BRIMDLL_STATUS_BADWR 0x10u

/* reset values and ranges */
#define BRIMDLL_N_RESET 16u
#define BRIMDLL_N_MIN 16u
#define BRIMDLL_N_MAX 19u
#define BRIMDLL_BAND_RESET 8u
#define BRIMDLL_BAND_TOP 15u
#define BRIMDLL_TRIM_RESET 1u
#define BRIMDLL_TRIM_MAX 3u

/* time between STATUS polls, and a lock wait that covers the band search and the acquisition */
#define BRIMDLL_POLL_NS 100u
#define BRIMDLL_LOCK_TIMEOUT_NS 30000u

enum brimdll_result {
    BRIMDLL_OK = 0,
    BRIMDLL_ERR_RESET_VALUE = 1,
    BRIMDLL_ERR_READBACK = 2,
    BRIMDLL_ERR_NO_BADWR = 3,
    BRIMDLL_ERR_REFUSED = 4,
    BRIMDLL_ERR_ARGUMENT = 5,
    BRIMDLL_ERR_NOT_BUSY = 6,
    BRIMDLL_ERR_TIMEOUT = 7,
    BRIMDLL_ERR_NO_BAND = 8,
    BRIMDLL_ERR_NO_LOCK = 9,
    BRIMDLL_ERR_LOST = 10,
    BRIMDLL_ERR_TRIM_REFUSED = 11
};

enum brimdll_result brimdll_reset(void);
enum brimdll_result brimdll_configure(uint8_t n, uint8_t trim);
enum brimdll_result brimdll_start(void);
enum brimdll_result brimdll_wait_lock(uint32_t timeout_ns);
enum brimdll_result brimdll_lock(uint32_t timeout_ns);
enum brimdll_result brimdll_check(void);
enum brimdll_result brimdll_relock(uint32_t timeout_ns);
uint8_t brimdll_band(void);
const char *brimdll_result_name(enum brimdll_result result);

#ifdef __cplusplus
}
#endif

#endif
