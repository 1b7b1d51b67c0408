// Tiny check macros: count failures, keep going, make main() return non-zero.
#pragma once

#include <cstdio>
#include <exception>

namespace yabis_test {
inline int& failures() {
    static int n = 0;
    return n;
}
inline int report(const char* name) {
    if (failures()) std::fprintf(stderr, "%s: %d check(s) FAILED\n", name, failures());
    else std::printf("%s: all checks passed\n", name);
    return failures() ? 1 : 0;
}
}  // namespace yabis_test

#define CHECK(...)                                                                    \
    do {                                                                              \
        if (!(__VA_ARGS__)) {                                                              \
            ++yabis_test::failures();                                                 \
            std::fprintf(stderr, "%s:%d: CHECK failed: %s\n", __FILE__, __LINE__, #__VA_ARGS__); \
        }                                                                             \
    } while (0)

#define CHECK_EQ(a, b) CHECK((a) == (b))

// Passes when expr throws Exc (or a subclass); anything else counts as a failure.
#define CHECK_THROWS(expr, Exc)                                                        \
    do {                                                                               \
        bool thrown_ = false;                                                          \
        try {                                                                          \
            (void)(expr);                                                              \
        } catch (const Exc&) {                                                         \
            thrown_ = true;                                                            \
        } catch (const std::exception& e_) {                                           \
            std::fprintf(stderr, "%s:%d: %s threw another exception: %s\n", __FILE__,  \
                         __LINE__, #expr, e_.what());                                  \
        }                                                                              \
        if (!thrown_) {                                                                \
            ++yabis_test::failures();                                                  \
            std::fprintf(stderr, "%s:%d: expected %s from %s\n", __FILE__, __LINE__, #Exc, \
                         #expr);                                                       \
        }                                                                              \
    } while (0)
