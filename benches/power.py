import os

from elkvco import bench

folder = os.environ["SIGNOFF_DIR"]
conversions = [bench.steady(name, vin, power=True)
               for name, vin in (("bottom", bench.VREFN), ("middle", bench.tap_voltage(16)), ("top", bench.VREFP))]
results = bench.run_all(conversions, folder)
for conversion, result in zip(conversions, results):
    print(f"converting_mw_{conversion.name} = {result['power_mw']:.4f}")
print(f"converting_mw = {max(r['power_mw'] for r in results):.4f}")
