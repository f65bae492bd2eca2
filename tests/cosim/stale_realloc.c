/* -----------------------------------------------------------------------------
 * stale_realloc.c  Test helper: memory that realloc adds reads as stale ONE
 * -----------------------------------------------------------------------------
 * Loaded with LD_PRELOAD by tests/test_cosim.py. Every byte that realloc adds
 * to a block is written with the pattern of an XSPICE Digital_t {ONE, STRONG}
 * (int 1, int 0) repeated, starting STALE_PHASE bytes (0 or 4) into the
 * block. d_cosim keeps its copy of the outputs in event storage that realloc
 * grows and nobody initialises; this makes that storage say ONE, as stale
 * memory from an earlier run can, so that the shim has to cope with it.
 * The values realloc returns are otherwise untouched.
 */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <malloc.h>
#include <stddef.h>
#include <stdlib.h>

static void *(*next_realloc)(void *, size_t);
static size_t phase;

void *realloc(void *block, size_t size)
{
    if (!next_realloc) {
        const char *text = getenv("STALE_PHASE");
        next_realloc = (void *(*)(void *, size_t))dlsym(RTLD_NEXT, "realloc");
        phase = text ? (size_t)atoi(text) % 8 : 0;
    }
    size_t before = block ? malloc_usable_size(block) : 0;
    unsigned char *grown = next_realloc(block, size);
    if (grown)
        for (size_t i = before; i < size; ++i)
            grown[i] = ((i + 8 - phase) % 8 == 0) ? 1 : 0;
    return grown;
}
