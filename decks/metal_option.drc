# ==============================================================================
# metal_option.drc  Layer-by-layer comparison of a metal-option pair
# ==============================================================================

$stdout.sync = true

def stop(message)
  $stderr.puts("metal_option: #{message}")
  exit(1)
end

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

{ 'gds_a' => $gds_a, 'cell_a' => $cell_a, 'gds_b' => $gds_b, 'cell_b' => $cell_b,
  'option' => $option, 'report' => $report }.each do |name, value|
  stop("no value given for #{name} (-rd #{name}=...)") if value.to_s.empty?
end

layers_file = $layers
if layers_file.to_s.empty?
  stop('PDK_ROOT is not set and no layers file is given') if ENV['PDK_ROOT'].to_s.empty?
  layers_file = File.join(ENV['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech',
                          'drc', 'rule_decks', 'layers_def.drc')
end

# ------------------------------------------------------------------------------
# Option layer
# ------------------------------------------------------------------------------

option = nil
begin
  File.foreach(layers_file) do |line|
    next unless line =~ /^\s*#{Regexp.escape($option)}\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)/
    option = [Regexp.last_match(1).to_i, Regexp.last_match(2).to_i]
  end
rescue StandardError => error
  stop("cannot read layers file #{layers_file}: #{error.message}")
end
stop("layers file #{layers_file} does not define #{$option}") if option.nil?

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

def read_cell(path, cell)
  stop("GDS missing: #{path}") unless File.file?(path)
  stop("GDS not readable: #{path}") unless File.readable?(path)
  begin
    yield
  rescue StandardError => error
    reason = error.message.lines.first.to_s.strip.sub(/^'\w+': /, '').sub(/ in Layout::read$/, '')
    stop("cannot read cell #{cell} from #{path}: #{reason}")
  end
end

first = read_cell($gds_a, $cell_a) { source($gds_a, $cell_a) }
second = read_cell($gds_b, $cell_b) { layout($gds_b, $cell_b) }
if first.layout.dbu != second.layout.dbu
  stop("database units differ: #{first.layout.dbu} um in #{$gds_a}, #{second.layout.dbu} um in #{$gds_b}")
end

report("Metal option #{$cell_a} against #{$cell_b}", $report)

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# Texts of one layer as a tally of string and place, flattened
def text_tally(source, layer, datatype)
  tally = Hash.new(0)
  source.labels(layer, datatype).data.each do |text|
    tally[[text.string, text.x, text.y]] += 1
  end
  tally
end

numbers = (first.layout.layer_infos + second.layout.layer_infos + [RBA::LayerInfo.new(*option)])
          .map { |info| [info.layer, info.datatype] }.uniq.sort

puts("METAL_OPTION option #{option.join('/')}")
numbers.each do |layer, datatype|
  name = "#{layer}/#{datatype}"
  markers = first.polygons(layer, datatype) ^ second.polygons(layer, datatype)
  texts_a = text_tally(first, layer, datatype)
  texts_b = text_tally(second, layer, datatype)
  text_count = (texts_a.keys | texts_b.keys).sum { |key| (texts_a[key] - texts_b[key]).abs }
  count = markers.count + text_count
  markers.output(name, "#{name}: area in only one of #{$cell_a} and #{$cell_b}") unless markers.is_empty?
  puts(count.zero? ? "METAL_OPTION layer #{name} equal" : "METAL_OPTION layer #{name} differ #{count}")
end
puts('METAL_OPTION end')
