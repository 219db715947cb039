// ==============================================================================
// array_model.h : behavioural CDAC, comparator and reference SAR
// ==============================================================================

#pragma once

#include <cmath>
#include <cstdint>

namespace tapir {

// -----------------------------------------------------------------------------
// Seeded noise
// -----------------------------------------------------------------------------

inline uint64_t mix64(uint64_t value) {
  value += 0x9e3779b97f4a7c15ULL;
  value = (value ^ (value >> 30)) * 0xbf58476d1ce4e5b9ULL;
  value = (value ^ (value >> 27)) * 0x94d049bb133111ebULL;
  return value ^ (value >> 31);
}

inline double unit_uniform(uint64_t key) {
  return (static_cast<double>(mix64(key) >> 11) + 0.5) * (1.0 / 9007199254740992.0);
}

// Box-Muller on two hashed uniforms, so every decision draws the same value
// whatever order the bench asks in
inline double unit_gauss(uint64_t key) {
  const double radius = std::sqrt(-2.0 * std::log(unit_uniform(2 * key)));
  return radius * std::cos(6.283185307179586 * unit_uniform(2 * key + 1));
}

// -----------------------------------------------------------------------------
// Array and comparator
// -----------------------------------------------------------------------------

struct ArrayModel {
  double   bridge_error = 0.0;   // LSB side heavy (+) or light (-) at trim 16, LSB
  double   offset       = 0.0;   // comparator offset at the input, LSB
  double   noise_rms    = 0.0;   // comparator noise, LSB rms
  uint64_t noise_seed   = 1;

  static constexpr double kTrimStep   = 0.3;   // LSB side weight per trim step, LSB
  static constexpr int    kTrimCentre = 16;

  // A higher trim code makes the LSB side lighter
  double lsb_scale(int trim) const {
    return (32.0 + bridge_error - kTrimStep * (trim - kTrimCentre)) / 32.0;
  }

  // Bottom-plate level of a dac_p code ([10:1] bits 9 to 0, [0] the unit e), LSB
  double level(unsigned dac, int trim) const {
    static const double kMsbWeight[5] = {32.0, 64.0, 128.0, 256.0, 512.0};
    static const double kLsbWeight[6] = {1.0, 1.0, 2.0, 4.0, 8.0, 16.0};
    double msb_side = 0.0;
    double lsb_side = 0.0;
    for (int index = 0; index < 5; ++index)
      if (dac & (1u << (index + 6))) msb_side += kMsbWeight[index];
    for (int index = 0; index < 6; ++index)
      if (dac & (1u << index)) lsb_side += kLsbWeight[index];
    return msb_side + lsb_scale(trim) * lsb_side;
  }

  double noise(uint64_t segment, unsigned decision) const {
    return noise_rms * unit_gauss(mix64(noise_seed) ^ (segment << 8) ^ decision);
  }

  // 1 when x_p is above x_n; signal is the top-plate step in LSB
  bool decide(double signal, uint64_t segment, unsigned decision) const {
    return signal + offset + noise(segment, decision) > 0.0;
  }

  // Ideal SAR of the modelled weights, with the same noise draws
  unsigned convert(double vin, int trim, uint64_t segment) const {
    unsigned code = 0;
    unsigned decision = 0;
    for (int bit = 9; bit >= 0; --bit, ++decision) {
      const unsigned trial = code | (1u << bit);
      if (!decide(level(trial << 1, trim) - vin, segment, decision)) code = trial;
    }
    return code;
  }
};

}  // namespace tapir
