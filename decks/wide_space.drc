# ==============================================================================
# wide_space.drc  Wide-metal space rules without shielding
# ==============================================================================

require 'json'

$stdout.sync = true

def stop(message)
  $stderr.puts("wide_space: #{message}")
  exit(1)
end

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

# The rules follow the kit deck's tables 5.16, 5.17 and 5.25. The wide part of
# TopMetal2 leaves out the inductor layer, as the kit deck does for TM2.bR.
# TopMetal1 has no width-dependent space rule in the kit's rule file.
RULES = [
  # rule     layer        name        key       excluded
  ['M1.e',   'metal1',    'Metal1',    'M1_e',   nil],
  ['M1.f',   'metal1',    'Metal1',    'M1_f',   nil],
  ['M2.e',   'metal2',    'Metal2',    'Mn_e',   nil],
  ['M2.f',   'metal2',    'Metal2',    'Mn_f',   nil],
  ['M3.e',   'metal3',    'Metal3',    'Mn_e',   nil],
  ['M3.f',   'metal3',    'Metal3',    'Mn_f',   nil],
  ['M4.e',   'metal4',    'Metal4',    'Mn_e',   nil],
  ['M4.f',   'metal4',    'Metal4',    'Mn_f',   nil],
  ['M5.e',   'metal5',    'Metal5',    'Mn_e',   nil],
  ['M5.f',   'metal5',    'Metal5',    'Mn_f',   nil],
  ['TM2.bR', 'topmetal2', 'TopMetal2', 'TM2_bR', 'ind']
].freeze

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

{ 'gds' => $gds, 'cell' => $cell, 'report' => $report, 'rules' => $rules }.each do |name, value|
  stop("no value given for #{name} (-rd #{name}=...)") if value.to_s.empty?
end

layers_file = $layers
if layers_file.to_s.empty?
  stop('PDK_ROOT is not set and no layers file is given') if ENV['PDK_ROOT'].to_s.empty?
  layers_file = File.join(ENV['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech',
                          'drc', 'rule_decks', 'layers_def.drc')
end

# ------------------------------------------------------------------------------
# Rule values
# ------------------------------------------------------------------------------

begin
  values = JSON.parse(File.read($rules)).fetch('drc_rules')
rescue StandardError => error
  stop("cannot read rule file #{$rules}: #{error.message.lines.first.to_s.strip[0, 160]}")
end
stop("rule file #{$rules} has no drc_rules table") unless values.is_a?(Hash)

RULES.map { |rule| rule[3] }.uniq.each do |key|
  [key, "#{key}_w", "#{key}_cr"].each do |name|
    value = values[name]
    stop("rule file #{$rules} has no value for #{name}") if value.nil?
    stop("rule file #{$rules} gives #{name} as #{value.inspect}, not a positive number") unless
      value.is_a?(Numeric) && value.positive?
  end
end

# ------------------------------------------------------------------------------
# Layer numbers
# ------------------------------------------------------------------------------

layer_numbers = {}
begin
  File.foreach(layers_file) do |line|
    next unless line =~ /^\s*(\w+)_drw\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)/
    layer_numbers[Regexp.last_match(1)] = [Regexp.last_match(2).to_i, Regexp.last_match(3).to_i]
  end
rescue StandardError => error
  stop("cannot read layers file #{layers_file}: #{error.message}")
end
RULES.flat_map { |rule| [rule[1], rule[4]] }.compact.uniq.each do |layer|
  stop("layers file #{layers_file} does not define #{layer}_drw") unless layer_numbers.key?(layer)
end

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

stop("GDS missing: #{$gds}") unless File.file?($gds)
stop("GDS not readable: #{$gds}") unless File.readable?($gds)
begin
  source($gds, $cell)
rescue StandardError => error
  reason = error.message.lines.first.to_s.strip.sub(/^'source': /, '').sub(/ in Layout::read$/, '')
  stop("cannot read cell #{$cell} from #{$gds}: #{reason}")
end

deep
report("Wide-metal space without shielding on #{$cell}", $report)

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# The expressions are the kit deck's own, with transparent added. With the
# default shielding a wide shape hides the space between two wide shapes,
# because each shape's own wide part lies in the second input too.
RULES.each do |rule, layer, name, key, excluded|
  space = values[key]
  threshold = values["#{key}_w"]
  half_width = threshold / 2.0
  run = values["#{key}_cr"]

  metal = polygons(*layer_numbers[layer])
  base = excluded ? metal.not(polygons(*layer_numbers[excluded])) : metal
  wide = base.sized(-half_width.um).sized(half_width.um)
  markers = metal.sep(wide, space.um, euclidian, projection_limits(run.um + 0.001.um, nil), transparent)

  markers.output(rule, "#{rule}: #{name} space below #{space} um to a line wider than " \
                       "#{threshold} um over a parallel run above #{run} um (no shielding)")
  count = markers.count
  puts(count.zero? ? "WIDE_SPACE #{rule} #{$cell} pass" : "WIDE_SPACE #{rule} #{$cell} fail #{count}")
end

puts('WIDE_SPACE end')
