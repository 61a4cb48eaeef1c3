#pragma once

namespace vicinal {

struct CornerText {
    const char *column;
    const char *corner;
    const char *source;
    const char *text;
};

// typ, min and max, written by vicinal_corners.py into vicinal_rx_corners.cpp
extern const CornerText kCornerTexts[3];

}  // namespace vicinal
